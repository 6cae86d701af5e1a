// =====================================================================================================================
// pll_ctrl_cosim.sv  pll_ctrl on one input and one output vector
// =====================================================================================================================
`timescale 1ns / 1ps

module pll_ctrl_cosim #(
  parameter int BiasCycles = pll_ctrl_pkg::BIAS_CYCLES
) (
  input  logic [16:0] pins_in,
  output logic [14:0] pins_out
);

  logic       ref_clk;
  logic       rst_n;
  logic       fbc;
  logic       fb;
  logic       vwin;
  logic       we;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic [3:0] p;
  logic [2:0] band;
  logic [1:0] icp;
  logic       tail_en;
  logic       cp_en;
  logic       vforce;
  logic       locked;
  logic       lol;
  logic       cal_fail;

  // d_cosim maps the first node of an instance's list to the top bit, so the
  // deck lists the nodes in the order written here.
  assign {ref_clk, rst_n, fbc, fb, vwin, we, addr, wdata} = pins_in;
  assign pins_out = {p, band, icp, tail_en, cp_en, vforce, locked, lol, cal_fail};

  // The decks that use this wrapper have no amplitude cell, so AMP_HI is held
  // low and the calibration ends on code 7, 150 cycles after the band is set.
  // amp is left open and the vectors keep their widths.

  pll_ctrl #(.BiasCycles(BiasCycles)) u_pll_ctrl (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .fbc      (fbc),
    .fb       (fb),
    .vwin     (vwin),
    .amp_hi   (1'b0),
    .we       (we),
    .addr     (addr),
    .wdata    (wdata),
    .rdata    (),
    .p        (p),
    .band     (band),
    .icp      (icp),
    .amp      (),
    .tail_en  (tail_en),
    .cp_en    (cp_en),
    .vforce   (vforce),
    .locked   (locked),
    .lol      (lol),
    .cal_fail (cal_fail)
  );

endmodule
