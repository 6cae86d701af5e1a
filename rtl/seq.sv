// =====================================================================================================================
// seq.sv  Start-up sequencer and band search
// =====================================================================================================================
`timescale 1ns / 1ps

module seq
  import pll_ctrl_pkg::*;
#(
  parameter int BiasCycles = BIAS_CYCLES   // bias wait after reset, REF cycles
)
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  enable,
  input  logic                  auto_band,
  input  logic                  auto_amp,
  input  logic                  amp_write,
  input  logic [2:0]            amp_written,
  input  logic                  amp_high,
  input  logic                  relock,
  input  logic                  restart,
  input  logic                  lol_clear,
  input  logic [2:0]            band_set,

  input  logic [COUNT_BITS-1:0] count,
  input  logic                  lock_ok,
  input  logic                  vwin_high,
  input  logic                  lol_event,

  output state_t                state,
  output logic [2:0]            band,
  output logic [2:0]            amp,
  output logic                  vforce,
  output logic                  cp_en,
  output logic                  locked,
  output logic                  lol,
  output logic                  cal_fail,
  output logic [COUNT_BITS-1:0] count_last
);

  typedef enum logic [1:0] {
    PHASE_SETTLE,
    PHASE_COUNT,
    PHASE_CHOOSE,
    PHASE_AMP
  } phase_t;

  // amp_high passes two synchroniser flops before it is read
  localparam int AMP_TRIAL = AMP_SETTLE + 2;

  logic [10:0]           timer;
  phase_t                phase;
  logic [1:0]            trial;
  logic [COUNT_BITS-1:0] count_start;
  logic [COUNT_BITS-1:0] measured;
  logic [COUNT_BITS-1:0] measured_distance;
  logic [7:0]            counted;
  logic                  missed;
  logic [2:0]            sar_code;
  logic [2:0]            best_band;
  logic [COUNT_BITS-1:0] best_distance;
  logic                  best_fast;
  logic [2:0]            step_band;
  logic [1:0]            amp_bit;
  logic                  enter_search;

  // ---------------------------------------------------------------------------
  // Search arithmetic
  // ---------------------------------------------------------------------------
  assign measured          = count - count_start;
  assign measured_distance = measured > COUNT_BITS'(COUNT_TARGET) ? measured - COUNT_BITS'(COUNT_TARGET)
                                                                  : COUNT_BITS'(COUNT_TARGET) - measured;

  // A count at or below target means the trial band is too slow, so its bit
  // is cleared (fewer unit caps, higher frequency).
  always_comb begin
    sar_code = band;
    if (measured <= COUNT_BITS'(COUNT_TARGET))
      sar_code[2'd2 - trial] = 1'b0;
  end

  // The retry steps toward lower frequency when the chosen band counted at or
  // above target, because VWIN alone does not say which rail VCP reached.
  always_comb begin
    step_band = band;
    if (best_fast) begin
      if (band != 3'd7)
        step_band = band + 3'd1;
    end else if (band != 3'd0) begin
      step_band = band - 3'd1;
    end
  end

  assign enter_search = (state == ST_BIAS && timer == 11'(BiasCycles - 1))
                     || (restart && state != ST_RESET && state != ST_BIAS)
                     || (state == ST_LOCKED && lol_event && relock);

  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= ST_RESET;
      band          <= 3'd0;
      timer         <= '0;
      phase         <= PHASE_SETTLE;
      trial         <= '0;
      count_start   <= '0;
      counted       <= '0;
      missed        <= 1'b0;
      locked        <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
      count_last    <= '0;
      best_band     <= 3'd0;
      best_distance <= '1;
      best_fast     <= 1'b0;
      amp           <= AMP_RESET;
      amp_bit       <= 2'd2;
    end else begin
      timer <= timer + 1'b1;

      if (lol_clear)
        lol <= 1'b0;
      if (state == ST_LOCKED && lol_event)
        lol <= 1'b1;

      if (!enable) begin
        state  <= ST_RESET;
        timer  <= '0;
        locked <= 1'b0;
      end else if (enter_search) begin
        state         <= ST_SEARCH;
        timer         <= '0;
        phase         <= PHASE_SETTLE;
        trial         <= '0;
        counted       <= '0;
        best_distance <= '1;
        missed        <= 1'b0;
        locked        <= 1'b0;
        cal_fail      <= 1'b0;
        band          <= auto_band ? 3'b100 : band_set;
        // amp keeps the last calibrated code (4 after reset) through the band
        // search, so the bands are counted at the tail current the loop will
        // run at, and a relock puts no step on the tail.
      end else begin
        case (state)
          ST_RESET: begin
            state <= ST_BIAS;
            timer <= '0;
          end

          ST_SEARCH: begin
            if (phase == PHASE_AMP) begin
              // amplitude trial: keep the bit unless the peak is above the Vth replica
              if (!auto_amp) begin
                state <= ST_ACQUIRE;
                timer <= '0;
              end else if (timer == 11'(AMP_TRIAL - 1)) begin
                timer <= '0;
                if (amp_high)
                  amp[amp_bit] <= 1'b0;
                if (amp_bit == 2'd0) begin
                  state <= ST_ACQUIRE;
                end else begin
                  amp[amp_bit - 2'd1] <= 1'b1;
                  amp_bit             <= amp_bit - 2'd1;
                end
              end
            end else if (!auto_band) begin
              timer <= '0;
              if (auto_amp) begin
                phase   <= PHASE_AMP;
                amp     <= 3'b100;
                amp_bit <= 2'd2;
              end else begin
                state <= ST_ACQUIRE;
              end
            end else begin
              case (phase)
                PHASE_SETTLE:
                  if (timer == 11'(SETTLE_CYCLES - 1)) begin
                    count_start <= count;
                    phase       <= PHASE_COUNT;
                    timer       <= '0;
                  end

                PHASE_COUNT:
                  if (timer == 11'(COUNT_CYCLES - 1)) begin
                    counted[band] <= 1'b1;
                    count_last    <= measured;
                    timer         <= '0;
                    if (measured_distance < best_distance) begin
                      best_band     <= band;
                      best_distance <= measured_distance;
                      best_fast     <= measured >= COUNT_BITS'(COUNT_TARGET);
                    end
                    if (trial == 2'd3) begin
                      phase <= PHASE_CHOOSE;
                    end else if (trial == 2'd2) begin
                      // untried neighbour
                      if (sar_code == band || counted[sar_code]) begin
                        phase <= PHASE_CHOOSE;
                      end else begin
                        band  <= sar_code;
                        trial <= 2'd3;
                        phase <= PHASE_SETTLE;
                      end
                    end else begin
                      band  <= sar_code | (3'b010 >> trial);
                      trial <= trial + 1'b1;
                      phase <= PHASE_SETTLE;
                    end
                  end

                default: begin
                  timer <= '0;
                  if (best_distance > COUNT_BITS'(COUNT_TOLERANCE)) begin
                    cal_fail <= 1'b1;
                    state    <= ST_PARK;
                  end else begin
                    band <= best_band;
                    if (auto_amp) begin
                      phase   <= PHASE_AMP;
                      amp     <= 3'b100;
                      amp_bit <= 2'd2;
                    end else begin
                      state <= ST_ACQUIRE;
                    end
                  end
                end
              endcase
            end
          end

          ST_ACQUIRE: begin
            if (vwin_high) begin
              timer <= '0;
              if (missed) begin
                cal_fail <= 1'b1;
                state    <= ST_PARK;
              end else begin
                missed <= 1'b1;
                state  <= ST_RETRY;
                if (auto_band)
                  band <= step_band;
              end
            end else if (lock_ok) begin
              locked <= 1'b1;
              state  <= ST_LOCKED;
            end else if (timer == 11'(ACQUIRE_CYCLES - 1)) begin
              cal_fail <= 1'b1;
              state    <= ST_PARK;
            end
          end

          ST_RETRY:
            if (timer == 11'(BIAS_CYCLES - 1)) begin
              state <= ST_ACQUIRE;
              timer <= '0;
            end

          ST_LOCKED:
            if (lol_event) begin
              locked <= 1'b0;
              state  <= ST_PARK;
            end

          default: ;
        endcase
      end

      if (amp_write)
        amp <= amp_written;
    end
  end

  // ---------------------------------------------------------------------------
  // Analog controls, registered
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vforce <= 1'b1;
      cp_en  <= 1'b0;
    end else begin
      vforce <= !(state == ST_ACQUIRE || state == ST_LOCKED);
      cp_en  <=   state == ST_ACQUIRE || state == ST_LOCKED;
    end
  end

endmodule
