// =====================================================================================================================
// regs.sv  Control and status registers of pll_ctrl
// =====================================================================================================================
`timescale 1ns / 1ps

module regs
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  we,
  input  logic [2:0]            addr,
  input  logic [7:0]            wdata,
  output logic [7:0]            rdata,

  output logic                  enable,
  output logic                  auto_band,
  output logic                  tail_en,
  output logic                  relock,
  output logic [3:0]            p,
  output logic [2:0]            band_set,
  output logic [1:0]            icp,
  output logic                  auto_amp,
  output logic                  amp_write,
  output logic [2:0]            amp_written,
  output logic                  restart,
  output logic                  lol_clear,

  input  state_t                state,
  input  logic                  locked,
  input  logic                  lol,
  input  logic                  cal_fail,
  input  logic                  fb_alive,
  input  logic [2:0]            band,
  input  logic [2:0]            amp,
  input  logic [COUNT_BITS-1:0] count_last
);

  logic [4:0] div_n;
  logic       err;
  logic       div_ok;

  assign div_ok = wdata >= 8'd16 && wdata <= 8'd31;
  assign p      = div_n[3:0];

  // A manual amplitude code goes to the sequencer's amp flops on the write
  // edge itself, so that it takes effect as the other controls do.
  assign amp_write   = we && addr == ADDR_AMP && !wdata[3];
  assign amp_written = wdata[2:0];

  // ---------------------------------------------------------------------------
  // Write port
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b1;
      auto_band <= 1'b1;
      tail_en   <= 1'b1;
      relock    <= 1'b1;
      div_n     <= DIV_RESET;
      band_set  <= 3'd0;
      icp       <= ICP_RESET;
      auto_amp  <= 1'b1;
      err       <= 1'b0;
      restart   <= 1'b0;
      lol_clear <= 1'b0;
    end else begin
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            enable    <= wdata[0];
            auto_band <= wdata[1];
            tail_en   <= wdata[2];
            relock    <= wdata[3];
            restart   <= wdata[2] != tail_en;
          end
          ADDR_DIV: begin
            if (div_ok) begin
              div_n   <= wdata[4:0];
              restart <= 1'b1;
            end else begin
              err     <= 1'b1;
            end
          end
          ADDR_BAND: begin
            band_set <= wdata[2:0];
            restart  <= 1'b1;
          end
          ADDR_ICP:
            icp <= wdata[1:0];
          ADDR_STATUS: begin
            lol_clear <= wdata[1];
            if (wdata[4])
              err <= 1'b0;
          end
          ADDR_AMP: begin
            auto_amp <= wdata[3];
            restart  <= wdata[3];
          end
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Read port
  // ---------------------------------------------------------------------------
  always_comb begin
    case (addr)
      ADDR_CTRL:     rdata = {4'b0, relock, tail_en, auto_band, enable};
      ADDR_DIV:      rdata = {3'b0, div_n};
      ADDR_BAND:     rdata = {5'b0, band};
      ADDR_ICP:      rdata = {6'b0, icp};
      ADDR_STATUS:   rdata = {state, err, fb_alive, cal_fail, lol, locked};
      ADDR_COUNT_LO: rdata = count_last[7:0];
      ADDR_COUNT_HI: rdata = {7'b0, count_last[8]};
      ADDR_AMP:      rdata = {4'b0, auto_amp, amp};
      default:       rdata = 8'b0;
    endcase
  end

endmodule
