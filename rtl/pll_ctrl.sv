// =====================================================================================================================
// pll_ctrl.sv  PLL control logic, clocked by REF
// =====================================================================================================================
`timescale 1ns / 1ps

module pll_ctrl
  import pll_ctrl_pkg::*;
#(
  parameter int BiasCycles = BIAS_CYCLES   // bias wait after reset, REF cycles
)
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fbc,
  // FB is not used: the FB pulse is too narrow to clock logic at ss, so FBC
  // clocks the counter. The pin keeps pll_top's interface.
  input  logic       fb,
  input  logic       vwin,
  input  logic       amp_hi,

  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic [3:0] p,
  output logic [2:0] band,
  output logic [1:0] icp,
  output logic [2:0] amp,
  output logic       tail_en,
  output logic       cp_en,
  output logic       vforce,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  logic [1:0]            ref_release;
  logic                  ref_rst_n;
  logic                  enable;
  logic                  auto_band;
  logic                  relock;
  logic                  auto_amp;
  logic                  amp_write;
  logic [2:0]            amp_written;
  logic [2:0]            band_set;
  logic                  restart;
  logic                  lol_clear;
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_last;
  logic                  fb_alive;
  logic                  lock_ok;
  logic                  vwin_high;
  logic                  lol_event;
  logic [1:0]            vwin_sync;
  logic [1:0]            amp_sync;

  // ---------------------------------------------------------------------------
  // Reset release on REF
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ref_release <= 2'b00;
    else
      ref_release <= {ref_release[0], 1'b1};
  end

  assign ref_rst_n = ref_release[1];

  // ---------------------------------------------------------------------------
  // VWIN synchroniser
  // ---------------------------------------------------------------------------
  // VWIN is the pump's window comparator, asynchronous to REF.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      vwin_sync <= 2'b00;
    else
      vwin_sync <= {vwin_sync[0], vwin};
  end

  // ---------------------------------------------------------------------------
  // AMP_HI synchroniser
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      amp_sync <= 2'b00;
    else
      amp_sync <= {amp_sync[0], amp_hi};
  end

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  regs u_regs (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .we         (we),
    .addr       (addr),
    .wdata      (wdata),
    .rdata      (rdata),
    .enable     (enable),
    .auto_band  (auto_band),
    .tail_en    (tail_en),
    .relock     (relock),
    .p          (p),
    .band_set   (band_set),
    .icp        (icp),
    .auto_amp   (auto_amp),
    .amp_write  (amp_write),
    .amp_written(amp_written),
    .restart    (restart),
    .lol_clear  (lol_clear),
    .state      (state),
    .locked     (locked),
    .lol        (lol),
    .cal_fail   (cal_fail),
    .fb_alive   (fb_alive),
    .band       (band),
    .amp        (amp),
    .count_last (count_last)
  );

  seq #(.BiasCycles(BiasCycles)) u_seq (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .enable     (enable),
    .auto_band  (auto_band),
    .auto_amp   (auto_amp),
    .amp_write  (amp_write),
    .amp_written(amp_written),
    .amp_high   (amp_sync[1]),
    .relock     (relock),
    .restart    (restart),
    .lol_clear  (lol_clear),
    .band_set   (band_set),
    .count      (count),
    .lock_ok    (lock_ok),
    .vwin_high  (vwin_high),
    .lol_event  (lol_event),
    .state      (state),
    .band       (band),
    .amp        (amp),
    .vforce     (vforce),
    .cp_en      (cp_en),
    .locked     (locked),
    .lol        (lol),
    .cal_fail   (cal_fail),
    .count_last (count_last)
  );

  fcount u_fcount (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .rst_n      (rst_n),
    .fbc        (fbc),
    .count      (count),
    .fb_alive   (fb_alive)
  );

  lockdet u_lockdet (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .run        (cp_en),
    .count      (count),
    .vwin       (vwin_sync[1]),
    .lock_ok    (lock_ok),
    .vwin_high  (vwin_high),
    .lol_event  (lol_event)
  );

endmodule
