// =====================================================================================================================
// lockdet.sv  Slip and VWIN lock detector
// =====================================================================================================================
`timescale 1ns / 1ps

module lockdet
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  vwin,
  output logic                  lock_ok,
  output logic                  vwin_high,
  output logic                  lol_event
);

  logic [COUNT_BITS-1:0] count_prev;
  logic                  slip;
  logic [4:0]            vwin_run;
  logic [4:0]            window;
  logic [3:0]            good_windows;

  logic [6:0]            blank;

  // ---------------------------------------------------------------------------
  // Slip detection
  // ---------------------------------------------------------------------------
  // One FB cycle per REF cycle keeps REF cycles - FB cycles constant, so any
  // other step of the count is a change of the slip count.
  assign slip = run && (count - count_prev) != COUNT_BITS'(1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_prev <= '0;
    else
      count_prev <= count;
  end

  // ---------------------------------------------------------------------------
  // VWIN blanking after the pump is enabled
  // ---------------------------------------------------------------------------
  // A release with FB up to 1.7 ns early while the PFD still holds UP pulls VCP
  // beyond the window for up to 23 cycles, so VWIN is not counted in the first
  // VWIN_BLANK cycles of a run. A loop at a rail is still caught 16 cycles later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      blank <= '0;
    else if (!run)
      blank <= '0;
    else if (blank != 7'(VWIN_BLANK))
      blank <= blank + 1'b1;
  end

  // ---------------------------------------------------------------------------
  // VWIN high on 16 consecutive cycles
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      vwin_run <= '0;
    else if (!run || !vwin || blank != 7'(VWIN_BLANK))
      vwin_run <= '0;
    else if (vwin_run != 5'(VWIN_CYCLES))
      vwin_run <= vwin_run + 1'b1;
  end

  assign vwin_high = vwin_run == 5'(VWIN_CYCLES);
  assign lol_event = slip || vwin_high;

  // ---------------------------------------------------------------------------
  // Eight clean windows of 32
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window       <= '0;
      good_windows <= '0;
    end else if (!run || lol_event) begin
      window       <= '0;
      good_windows <= '0;
    end else begin
      window <= window + 1'b1;
      if (window == 5'(WINDOW_CYCLES - 1) && good_windows != 4'(LOCK_WINDOWS))
        good_windows <= good_windows + 1'b1;
    end
  end

  assign lock_ok = good_windows == 4'(LOCK_WINDOWS);

endmodule
