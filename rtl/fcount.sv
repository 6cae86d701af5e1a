// =====================================================================================================================
// fcount.sv  Gray counter of FBC edges, read at REF
// =====================================================================================================================
`timescale 1ns / 1ps

module fcount
  import pll_ctrl_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  ref_rst_n,
  input  logic                  rst_n,
  input  logic                  fbc,
  output logic [COUNT_BITS-1:0] count,
  output logic                  fb_alive
);

  logic [1:0]            fbc_release;
  logic                  fbc_rst_n;
  logic [COUNT_BITS-1:0] fbc_binary;
  logic [COUNT_BITS-1:0] fbc_next;
  logic [COUNT_BITS-1:0] fbc_gray;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_ref;
  logic [COUNT_BITS-1:0] gray_binary;
  logic [4:0]            window;
  logic [COUNT_BITS-1:0] window_start;

  // ---------------------------------------------------------------------------
  // FBC domain
  // ---------------------------------------------------------------------------
  // Reset release waits for two FBC edges, so with FBC absent the counter
  // stays held at zero rather than unknown.
  always_ff @(posedge fbc or negedge rst_n) begin
    if (!rst_n)
      fbc_release <= 2'b00;
    else
      fbc_release <= {fbc_release[0], 1'b1};
  end

  assign fbc_rst_n = fbc_release[1];
  assign fbc_next  = fbc_binary + 1'b1;

  always_ff @(posedge fbc or negedge fbc_rst_n) begin
    if (!fbc_rst_n) begin
      fbc_binary <= '0;
      fbc_gray   <= '0;
    end else begin
      fbc_binary <= fbc_next;
      fbc_gray   <= fbc_next ^ (fbc_next >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Capture on REF rising
  // ---------------------------------------------------------------------------
  // In lock FBC rises 3.3-3.5 ns before REF, near REF's falling edge, so the
  // count is taken on the rising edge only (never on the falling one).
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= fbc_gray;
      gray_ref  <= gray_meta;
    end
  end

  always_comb begin
    gray_binary[COUNT_BITS-1] = gray_ref[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      gray_binary[i] = gray_binary[i+1] ^ gray_ref[i];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      count <= '0;
    else
      count <= gray_binary;
  end

  // ---------------------------------------------------------------------------
  // FB alive over the last window
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window       <= '0;
      window_start <= '0;
      fb_alive     <= 1'b0;
    end else begin
      window <= window + 1'b1;
      if (window == 5'(WINDOW_CYCLES - 1)) begin
        fb_alive     <= count != window_start;
        window_start <= count;
      end
    end
  end

endmodule
