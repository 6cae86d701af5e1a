=====================================================================================================
design_review.rst: review findings and what covers each
=====================================================================================================

1. Scope
========

The plan of baztailpll was reviewed before design (findings R1 to R10), and the first loop on transistors was
reviewed as built (R11 to R22). R13 to R16 came from a second reading of the plan and were folded into the
second review. The IP was reviewed a third time after three landings (R23 to R33), and a fourth time after the
corner crossings (R34 to R46). Each finding below gives its failing case, its severity, the fix carried into the design, and the
test or run of this project that covers it. Where the part that a finding tests is not built yet, or its figure
is not met, the row that holds it in ``signoff/pending`` is named. A run named here is recorded in
``doc/runs/`` with its command, corner and figures.

2. Review of the plan (R1 to R10)
=================================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R1
     - Phase margin about 45 deg at fc (zero at fc/4, C1/C2 = 12, third pole at 5 fc, plus the PFD's
       half-period delay), so PM >= 55 deg is missed before any spread.
     - high
     - C1/C2 >= 30, fz = fc/5.6, R3C3 pole >= 10 fc, sized from the measured Kvco and VTUNE load by
       ``model/loop_plan.py``.
     - Model bench rows ``pm_filter`` and ``pm_fallback`` at tt, ss and ff in CI (60.3 to 62.8 deg,
       ``doc/runs/model_<corner>.md``) and the crossings of ``make model SWEEP=1``
       (``doc/runs/model_sweep.md``). Fault ``lf_r3_decimal`` (R3 ten times too long) fails ``pm_filter``.
   * - R2
     - Icp from a beta multiplier goes as 1/(mu R), so Icp R1 spreads 1.6-2.6x over corners and the loop leaves
       1.0-2.0 MHz.
     - high
     - IREF_CP = V/R on an rppd matched to R1 (``spice/bias.sp``). Varactor slices at staggered DC levels
       (``spice/vco.sp``).
     - Model bench rows ``bw_filter`` and ``bw_fallback`` at tt, ss and ff in CI (1.02 to 1.99 MHz) and at the
       crossings (``doc/runs/model_sweep.md``). Icp and Icp R1 in ``doc/runs/pump_<corner>.md``.
   * - R3
     - Plain SAR band search ends up to a step away, never tries code 000, and cal_fail fires in ordinary use.
     - high
     - The sequencer keeps every trial's count and counts the untried code, chooses the count nearest the target,
       and sets cal_fail only beyond 3 counts (``rtl/seq.sv``). Each band reaches s/2 + q + 20 MHz either side of
       f(VMID).
     - Logic bench cases ``search_mid_step``, ``search_band_edge``, ``search_band_000`` and
       ``search_band_111`` (row ``logic_failures``). The vco bench prints each mode's reach margin against s/2
       + q + drift (41.9 and 49.5 MHz at tt).
   * - R4
     - Band overlap at ss only 8-14 % of a step with bands 1.3 steps wide.
     - high
     - Bands about 2.6 steps wide, step about 50 MHz (``spice/vco.sp``).
     - vco bench rows ``vco_overlap_filter`` and ``vco_overlap_fallback`` at tt, ss and ff, in CI.
   * - R5
     - Lock detected from frequency alone, no loss of lock, no ACQUIRE time-out, and a held loop pumps into the
       rail.
     - high
     - Exact slip count over eight windows of 32 cycles, sticky LOL, 10 us time-out, park with VFORCE
       (``rtl/lockdet.sv``, ``rtl/seq.sv``).
     - Logic bench cases ``div_change_in_lock``, ``fb_stopped``, ``vco_stuck_at_rail``, ``single_slip`` and
       ``acquire_timeout``. The loop benches' ``locked`` rows take the flag from ``rtl/`` by d_cosim in the
       settling run.
   * - R6
     - VFORCE from a resistor divider can't hold VCP, so band search counts at a drifting VTUNE. Divider fmax is
       never checked against the fastest band, and band search never runs on transistors.
     - high
     - VFORCE drives VCP through the pump's amplifier (``spice/cp.sp``). The first divider cell is CML, sized for
       1.05 x the fastest band-0 frequency.
     - ``benches/vforce.py`` from C1 = 0 and C1 = vdd (worst 1.28 mV at tt, ``doc/runs/vforce_<corner>.md``).
       The divider bench divides right up to 4.4 GHz at ss, above the fastest band's 4.106 GHz
       (``doc/runs/divider_ss.md``). Band search runs with the RTL in the model bench's lock rows.
   * - R7
     - The frequency counter on FB is X at reset, +-1 ambiguous on aligned edges, and FB is unconstrained.
     - medium
     - Asynchronous reset released through a synchroniser in the count-clock domain, fb_alive, the count taken
       away from aligned edges (``rtl/fcount.sv``). The count clock in the flow's SDC.
     - Logic bench case ``reset_fb_absent`` and the reset test (row ``logic_reset_x``). ``flow/pll_ctrl.sdc``
       clocks the counter by FBC and bounds the Gray bits into REF to one FBC period, and bench ``flow`` times
       the routed ``pll_ctrl`` at slow and fast (rows ``flow_*``, ``doc/runs/flow.md``).
   * - R8
     - The tank's common mode at VDD feeds the CML buffer directly, and a buffer output near 1 V starves the
       divider's clock pairs at ss.
     - medium
     - AC coupling into ``cmlbuf`` with its own gate bias, output common mode about 0.75 V.
     - Divider bench: the clock common mode at div23_cml is 0.704 V at ss with the tank's own drive, and both
       ratios divide right (``doc/runs/divider_<corner>.md``). Quad bench at ss in CI.
   * - R9
     - CT = 30 pF lands in the medium regime, the pair may sit in triode at full swing, and a large tail
       capacitor invites squegging.
     - high
     - CT sized from the ff conductances for alpha <= 0.2, switch <= 2 ohm, 2A <= Vth in both modes.
     - vco bench in CI: alpha 0.143 (filter) at tt, the squegging check from rest in the bands nearest each
       limit, and the amplitude against the pair's Vth. Open points are in notes vco-03 and vco-06. ``make isf``
       prints alpha in both modes from the simulated cycle and fails outside the two regimes: 0.137, 0.114 and
       0.161 with the filter and 0.9998 or more in fallback at tt, ss and ff (``doc/runs/isf_<corner>.md``).
   * - R10
     - CI time: one model script run three times, kicks lost to the time step, whole-transistor settling runs far
       beyond 30 minutes a corner.
     - medium
     - Separate model and noise benches, loop benches measure only the landing band, phase-accumulator VCO in
       the settling run, 50 steps a VCO cycle in the ten-cycle run, a table of bench times.
     - Separate ``model``, ``noise`` and ``loop_*`` benches. The loop bench measures only the landing band, and
       its settling run uses the phase accumulator. Every ``isf/run.py`` first kicks a known tank and fails if Γ
       lies more than 0.02 from cos(φ) or moves by more than 0.01 at half the kick or half the step (0.011,
       0.005 and 0.003 at ss, ``doc/runs/isf_ss.md``, note isf-01). One start-up a mode carries every node's
       kicks. Bench times are in the README's bench table.

3. Review of the first loop (R11 to R22)
========================================

The findings of the second review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R11
     - At ff (-40 C, 1.26 V) pll_top has no DC operating point, so every loop figure at ff is missing. The bias
       block, as the whole chip loads it, is where the solver fails.
     - high
     - The cause is the TSPC cells' leakage-only nodes at ff and -40 C, not the bias (note loop-05). Every
       pll_top deck carries ``.options rshunt=1e10`` (``OP_AID`` in ``benches/spicerun.py``), and the tt
       record shows that no figure moves with it.
     - ``benches/top_op.py`` at tt, ss and ff (``doc/runs/top_op_<corner>.md``). The loop benches lock at ff
       in both modes in CI (``doc/runs/loop_ff.md``).
   * - R12
     - CI took about 500 core-minutes before the model, noise, spur, logic, flow and extracted quad benches
       existed, so a 2-core machine would pass the 120-minute limit of a landing.
     - high
     - Budgets in core-minutes, 240 for the whole CI. The vco bench steps VTUNE from one start-up a band and
       mode. The loop benches place the band on the VCO alone and measure the landing band on pll_top as one
       staircase.
     - The README's bench table and the CI record ``doc/runs/ci_2026-12-22.md``, with core-minutes and wall
       minutes of every bench.
   * - R13
     - The quad bench drove cmlbuf from 0.4 V a side, twice the tank's 0.17-0.20 V at ss, so the buffer's own
       offset (10 mV moves the duty by about 0.8 %, 1.5 deg) was underweighted.
     - high
     - The quad bench drives cmlbuf a from the tank's own amplitude and source impedance at the corner, mismatch
       on in both blocks. quadgen (and cmlbuf's pair) are sized for sigma <= 0.6 deg before drawing.
     - The quad bench drives cmlbuf a from the tank's own amplitude and source impedance (0.173 V a side
       through 87.7 ohm at ss), with mismatch on in both blocks, into the extracted quadgen
       (``doc/runs/quad_extracted_ss.md``). The resized quadgen gives 2.63 deg worst of 20 and a spacing sigma
       of 1.29 deg, so ``quad_err`` stays on the pending list with its attempts in
       ``doc/runs/quad_resize_ss.md``. Both duty rows are met (48.21 to 49.04 %).
   * - R14
     - Lock reported at a rail: a top band reaching only 3.865 GHz at N = 31 parks VCP at the rail, FB slips once
       in about 387 REF cycles, 256 slip-free cycles report lock, LOL follows and relock repeats without
       cal_fail.
     - high
     - LOCKED only with VWIN low through all eight windows, and VWIN high means 16 consecutive REF cycles
       (``rtl/lockdet.sv``).
     - Logic bench cases ``calfail_beyond_top_band`` and ``calfail_far_below`` (row ``logic_calfail``:
       cal_fail set, loop parked, lock never reported), and ``vwin_debounce``.
   * - R15
     - FB, the first cell's MODOUT, is a 0.26-0.5 ns pulse, and a synthesised counter clocked by it can drop
       pulses at ss while the SDC's default waveform hides it.
     - medium
     - FBC, the last cell's MODOUT (about 2 ns high) through two inverters, clocks the counter
       (``spice/pll_top.sp``). The SDC gives FBC its waveform and the flow fails on pulse-width violations.
     - The divider bench prints FBC's high time and its lead on FB (at least 1.79 ns high at ss,
       ``doc/runs/divider_ss.md``). ``flow/pll_ctrl.sdc`` gives FBC a 1.75 ns high pulse at 6.667 ns, and bench
       ``flow`` counts the minimum-pulse-width violations at slow and fast on the routed netlist (row
       ``flow_pulse_width``, 0, ``doc/runs/flow.md``).
   * - R16
     - The band is fixed at -40 C with about 10 MHz of reach margin, then the die warms to 105 C. If the tank
       drifts more than that, VCP leaves the window and lock is lost or held at a rail.
     - medium
     - Reach >= s/2 + q + drift, with the drift measured per band from -40 to 105 C. VWIN high in LOCKED is a
       loss of lock.
     - ``make vco-drift`` measures each band from -40 to 105 C (at most +10.8 MHz,
       ``doc/runs/vco_drift_tt.md``), and the vco bench's reach margin includes it. Logic bench case
       ``drift_in_lock`` covers VWIN high in LOCKED.
   * - R17
     - The static phase offset reaches -19 to -37 ps at VTUNE 0.35 and 0.85 V. At ss the search residual lets
       VTUNE settle near 0.70 V, where the pump and pll_top's loads give about -28 ps against the 25 ps limit.
     - high
     - Make-before-break steering in the pump with a trim of the down side's trailing edges (notes cpfix-04
       and cpfix-05).
     - ``benches/cp_offset.py`` at tt, ss and ff (``doc/runs/cp_offset_<corner>.md``): within 9.3 ps at
       tt and ss, and -14.1 ps at ff and 0.35 V, against about +-12 ps aimed. The one-band-off settling run at ss locks near 0.68 V with lock_err
       24.83 ps (``doc/runs/loop_r17_ss.md`` section 3). ``lock_err`` rows at every corner in CI.
   * - R18
     - The filter was sized for 370 MHz/V (vco bench), but pll_top measures 473 MHz/V at the tt landing point,
       so fc is near 1.8 MHz at tt and ff can pass 2.0 MHz.
     - high
     - The loop is sized from the landing Kvco measured through the filter's own R3-C3 at all corners.
     - The filter is sized by ``model/loop_plan.py`` from the landing Kvco at every corner
       (``doc/runs/loop_plan.md``), and the model bench judges bw and pm at both ends of the landing range.
   * - R19
     - The varactors load VTUNE with about 1.5 pF at VMID against C3 = 0.6 pF, so the third pole falls to about
       4.3 MHz and PM to 45 deg. The settling run's accumulator drew no charge from VTUNE.
     - high
     - C3 counts the VCO's load, measured as Z at VTUNE with the VCO attached. The settling run's accumulator
       loads VTUNE with the fitted C(VTUNE).
     - The model bench measures Z at VTUNE with the VCO attached. The loop bench fits C(VTUNE) by .ac on
       pll_top and loads the accumulator's VTUNE with it.
   * - R20
     - cmlbuf a is DC-coupled into quadgen's clock pairs, and its pair's offset alone is about 0.63 deg sigma of
       quadrature error.
     - high
     - AC-couple quadgen's clock inputs, then size the clock pairs, latches and converters for what remains.
     - quadgen's clock inputs are AC-coupled (``spice/quadgen.sp``). The quad bench at ss with mismatch in
       cmlbuf a alone gives a spacing sigma of 0.08 deg, against 2.11 deg DC-coupled
       (``doc/runs/quad_resize_ss.md``, section 4). What remains is quadgen's own and is on the pending list
       under ``quad_err``.
   * - R21
     - Budgets were set without per-ns rates. The vco deck costs about 1.4 core-s per simulated ns and pll_top
       about 6.8, so the first CI was near 1,000 core-minutes on this machine kind.
     - high
     - Budgets from measured rates, and CI benches simulate only what their rows need. Goal sweeps are make
       targets.
     - The vco bench runs 48 short runs from a preset amplitude and 4 from rest. The seven-point sweep, drift
       and Kvco spread are the make targets ``vco-sweep``, ``vco-drift`` and ``vco-checks``, recorded in
       ``doc/runs/``.
   * - R22
     - In lock FBC rises about 3.3 ns before FB and REF, near REF's falling edge, where the plan sampled the Gray
       count, so the count can toggle k/k+1 in lock.
     - medium
     - The count is captured on REF's rising edge (``rtl/fcount.sv``).
     - ``rtl/fcount.sv`` captures on REF's rising edge. Logic bench cases ``fbc_offset_duty_45`` and
       ``fbc_offset_duty_55``.

4. Review after three landings (R23 to R33)
===========================================

The third review read the README's results, the run records and the pending list after the layout of quadgen
had landed, and ran the CI on a clean clone, the corner crossings of the loop and the whole-transistor settling
run. R29 to R33 came from a second reading of the revised plan. Where the fix of a finding is not made yet, the
project's own key on ``signoff/pending`` that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R23
     - Rows met at their edge: bw_filter 1.990 MHz at ff, bw_fallback 1.017 MHz at ss, lock_err_fallback
       24.41 ps at ss and duty_min 48.21 %. A 1 % rise of Kvco at ff fails bw_filter.
     - high
     - A flatter Kvco over VMID +- 0.2 V, or W = 256, and the pump's offset at ss within +-12 ps, so that
       every row has 5 % of margin or a written reason.
     - The README's results table gives each row's margin at its worst corner (``doc/datasheet.py --readme``)
       and names every row under 5 % with its cause. W = 256 is built (``rtl/pll_ctrl_pkg.sv``), and in the CI
       run of 2026-12-24 02:24 UTC (``doc/runs/ci_2026-12-24_0224.md``, SIGNOFF PASS) bw_filter at ff gave
       1.876 MHz and bw_fallback at ss 1.071 MHz (6.2 and 7.1 % of margin, model) with the lock time at 11.2 to
       13.7 us. The pump's DNB trim (note cpfix-06, ``doc/runs/lock_err_ss_attempts.md``) gave
       lock_err_fallback 19.62 ps at ss in that run (21.5 %). duty_min (1.6 %) cannot reach 5 % by the
       README's measure inside its window, and vco_fmin and vco_fmax (4.0 to 4.7 %) are 149 MHz or more beyond
       their limits; the README says why. Every row now has 5 % of margin or its reason there, so R23 has
       no pending row.
   * - R24
     - quad_err 2.63 deg worst of 20 at ss on the extraction, 1.32 deg of the spacing sigma in the converters'
       inverter stages.
     - high
     - quadgen up to 15 mW, each converter's delay set by a tail current and resistors (R30), sigma <= 0.6 deg
       on the schematic before drawing.
     - Bench ``quad`` at ss, 20 samples on the extraction: 1.48 deg worst and a spacing sigma of 0.55 deg
       with a bench unit tail at 100 uA (``doc/runs/quad_extracted_ss.md``, and the CI run
       ``doc/runs/ci_2026-12-23_1406.md``); with the bias block's VBN_CML 2.13 deg, not met
       (``doc/runs/quad_extracted_ss_bias_vbn.md``, ``quad-err-bias-vbn`` on the pending list). ``div2`` in
       ``signoff/quadgen.toml`` gives quadgen 11.3 mW at tt extracted (``doc/runs/quadgen_layout.md``). On the
       schematic the design gives 0.92 to 1.19 deg of sigma, over the 0.6 deg aim, partly because the kit draws
       its length mismatch once a multi-finger instance (note cml-09). The 12 attempts and the group split are
       in ``doc/runs/quad_converter_ss.md``.
   * - R25
     - The constant-gm IREF_VCO spreads 64 to 154 uA and the unit CML tail 68 to 130 uA over the crossings, and
       at ss_cold with the bias block's own currents the divider counts 35 for 31 at 4.06 GHz.
     - high
     - CML tails from a replica loop holding I·R_L, div23_cml's FO converter differential on a VBN tail,
       IREF_VCO flatter (R29).
     - The bias block has no constant-gm core. IREF_VCO is four times the V/R branch of IREF_CP and spans 88 to
       106 uA over the crossings (120 uA at ff), and VBN_CML comes from a replica loop that holds a unit tail's
       I·R_L at 0.42 vdd, so the unit tail carries 100 uA at ss and 113 to 129 uA at the crossings
       (``doc/runs/crossings_bias.md``, notes cross-02, bias-03). div23_cml's FO leaves through a differential
       stage on a VBN tail (note cml-10). With the bias block's own currents the divider divides right at
       ss_cold and ff_hot_low to 1.05 times the fastest band and 4.4 GHz with the replica held at vdd/3, and at
       0.42 vdd it counts 32 for 31 at ss_cold above the fastest band (``doc/runs/crossings_divider.md``
       sections 5 and 6). quadgen is silent at ff_hot_low and 0.06 deg over its row at ss_cold on the
       schematic with the block's VBN (``crossing-divider``, ``crossing-quad-ff-hot-low`` and
       ``crossing-quad-ss-cold`` on the pending list).
   * - R26
     - The loop bench stops at ss_cold in its pump-charge deck, which has no solver aid, so no loop figure
       exists at the coldest crossing.
     - medium
     - The aid in every deck that holds the divider chain or failed without it, and the loop at ss_cold and
       ff_hot_low in both modes recorded outside CI.
     - The loop bench's decks carry the aid (commit 791d537), and so do the divider bench's. The tspc bench
       starts with ``uic`` and solves no operating point. At ff_hot_low the loop locks in both modes with every
       loop row met (lock_err 6.77 ps filter, 11.23 ps fallback). At ss_cold the whole-chip point converges
       since every pll_top deck carries the bias block's own point as a ``.nodeset`` (commit 31819e9), and the
       loop bench then stops later in both modes, fallback in its staircase transient and filter in its
       ten-cycle run (``doc/runs/crossings_loop.md`` section 5, note loop-14, ``review-R26-crossing-loops`` on
       the pending list).
   * - R27
     - ``make loop FULL=1`` at tt cannot finish, because ngspice grows by about 200 MB a minute.
     - medium
     - Find the growth (R32), then run the whole chip in one piece once.
     - ``make loop FULL=1`` at tt finished in one piece in 3 h 51 min, 213.2 core-minutes, with ngspice at
       68 MB (``doc/runs/loop_full_tt.md``, section 3). It settles to FB 44.9 ps late, lock_err 45.22 ps against
       25, which the settling run does not show (note loop-13, ``full-run-static-offset`` on the pending list).
   * - R28
     - CI took 258 to 300 core-minutes before the noise, spur and flow benches, and more with them.
     - medium
     - The 480 ceiling stands and 240 is aimed at, with the loop benches' cuts of note loop-07 and the noise
       bench's one start-up a mode (R33).
     - The README's bench table from the CI run on a clean clone of 2026-12-24 03:35 UTC
       (``doc/runs/ci_2026-12-24_0335.md``): 475.9 core-minutes and 76 minutes on 8 cores with every bench built,
       4.1 under the ceiling and far over the aim. The same design took 421.6 core-minutes at 02:24 UTC
       (``doc/runs/ci_2026-12-24_0224.md``); the cause of the spread was not measured. The loop bench's transient decks use KLU since commit 4ca181a, which
       cut the ss fallback run from 38.5 to 33.6 core-minutes (note loop-07), and a 2-core machine would still
       need at least 200 minutes.
   * - R29
     - A plain V/R IREF_VCO moves 1.12 to 1.18 times at ff, where band 7 in fallback reaches the pair's Vth, and
       a nominal cut leaves ss with gm·Rp,diff/2 near 2.1.
     - high
     - Tail current set from a measured amplitude, read by the logic in SEARCH, or a flat current at its
       nominal with the rj rows shown at ff and gm·Rp,diff/2 >= 2.5 at ss_cold.
     - The first way is built in parts: ampcal (``spice/ampcal.sp``), a trimmed reference with a peak detector
       against a replica of the pair's Vth, and the logic's three-trial search in SEARCH with the register AMP
       (logic cases ``amp_*``, ``doc/runs/logic.md``). ``python3 benches/vco.py --run ampcal`` ends inside 0.8 to
       1.0 Vth in 12 of 16 cases, because the detector reads each side's upper swing (``doc/runs/ampcal.md``,
       note amp-03), so ampcal is not wired into pll_top (``crossing-vco-amplitude`` on the pending list). Bench
       ``noise`` prints the rj rows at ff in CI.
   * - R30
     - A resistor-loaded preamplifier DC-coupled into an inverter bottoms out near the inverter's trip point at
       ss, so the timing returns to the inverter's threshold.
     - high
     - A differential-to-single-ended stage with a PMOS mirror load on a VBN tail ahead of one inverter, or the
       preamplifier AC-coupled into a self-biased inverter.
     - The preamplifier is AC-coupled into one self-biased inverter per output. The quad bench's group split at
       ss on the new converter gives the inverters 0.62 deg and the preamplifiers 0.28 deg of spacing sigma
       (``doc/runs/quad_converter_ss.md``, section 5), and the nominal duty is 49.3 to 49.7 % at tt, ss, ff and
       ss_cold.
   * - R31
     - The solver aid's shunts can carry a bias block stuck at zero current to its working point, so a failed
       start-up could pass in a deck that has the aid.
     - medium
     - The bias start-up shown without the aid, from supply ramps, for the bias of R25.
     - The bias of R25 has no zero-current state: both amplifiers' tails come from a diode fed by an rppd from
       VDD. ``python3 benches/pump.py --bias-only`` runs its ramp decks without the aid, and the block started
       from 1 us and 50 us supply ramps at all seven corners and crossings (``doc/runs/bias_startup.md``,
       ``crossings_bias.md``).
   * - R32
     - The settling run's growth follows an ``alter`` of a source during the paused transient, not the saved
       vectors, and segments restart the coil's currents and the logic.
     - medium
     - Memory against simulated time in a 50 ns batch run, with and without the saved vectors and the stops,
       then one piece.
     - ``benches/full_memory.py``: 67 to 68 MB for the batch runs with and without ``.save``, 476 MB at 50 ns
       for the session's stops, because ``delete all`` undid the saves (note loop-12,
       ``doc/runs/loop_full_tt.md`` section 2). The finished run of R27 is one batch run with its vectors on
       disk.
   * - R33
     - With the last benches CI on a 2-core machine exceeds the landing limit, and the ISF kicks at every corner
       are the largest new cost.
     - medium
     - One start-up a mode carries every node's kicks, with the kick spacing and count of R10, and the loop
       benches cut.
     - The ISF code runs one start-up a mode for all three nodes' kicks (``isf/kicks.py``). In the CI run of
       2026-12-24 02:24 UTC the noise bench printed 18.1 to 19.4 core-minutes a corner against 25 (README bench
       table); stand-alone at ss it took 18.5, 7.2 of them for the VCO's kicks and .noise
       (``doc/runs/noise_ss.md``). The whole CI is over the landing limit on 2 cores as
       R28 says.

5. Fourth review (R34 to R46)
=============================

The fourth review read the crossing records and the whole-transistor run, ran the CI on a clean clone, and
reviewed the calibration plan for quadgen's duty cycle and quadrature and the VCO's amplitude (R42 to R46). Where
the fix of a finding is not made yet, the project's own key on ``signoff/pending`` that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R34
     - quadgen gives no output edges at ff, 1.14 V, 105 C (ff_hot_low): the latches stay balanced and the off
       clock device keeps 15 % of the tail. The three sign-off corners never reach that point.
     - high
     - A hold-phase loop gain of 1.6 or more and a fully steered clock pair there, then a redraw; the quad rows
       held nominal at every combination of -40 and 105 C with 1.14 and 1.26 V at ss and ff.
     - The locked rows quad_err_pvt, duty_min_pvt and duty_max_pvt run in CI on the extraction at their eight
       points (quad bench, drive measured at each point). In the CI run of 2026-12-24 20:29 UTC
       (``doc/runs/ci_2026-12-24_2029.md``) quadgen's extraction gave quad_err 0.025 to 0.055 deg and duty
       48.89 to 49.37 % at six points; the two at ff and 105 C gave no value, because the bench ran past its
       time-out (note ci-02), and no CI has run since the mend. The schematic with the bias block's VBN_CML still gives no
       edges at ff_hot_low, and the redraw is not made (``crossing-quad-ff-hot-low``).
   * - R35
     - The whole-transistor run at tt settles to FB +44.9 ps late (lock_err 45.22 ps against 25), where the
       settling run of the same netlists gives a few ps.
     - high
     - Read the whole run's pump current over its last microsecond, give the settling run's FB and REF the
       chip's slopes and source impedances, and repeat the whole run once.
     - Not made (``full-run-static-offset``).
   * - R36
     - The loop bench gives no figure at ss_cold in either mode.
     - high
     - Make the bench work there and record both modes at ss_cold and ff_hot_low.
     - Not made (``review-R26-crossing-loops``); ff_hot_low locks in both modes (``doc/runs/crossings_loop.md``).
   * - R37
     - The noise estimate reads each sampled stage's flicker at the held stage's DC gain, which overstates the
       PFD's share about 2.8 times.
     - medium
     - Refer each stage's flicker to its input and divide by the input edge's slope; print the PFD-and-pump
       in-band figure of merit.
     - Not made (``review-R37-noise-input-flicker``).
   * - R38
     - The tail's flicker reaches f0 through the ISF mean one period after a kick, not the DC sensitivity c0.
     - medium
     - c0 from two steady-state runs a mode; pn_gain's out-of-reach analysis stated with the tail shares.
     - Not made (``stretch-pn_gain``).
   * - R39
     - CI took 475.9 core-minutes and 76 minutes in the project's record and 96 minutes in a clean-clone run
       with other work on the machine, within 24 minutes of the landing's 120.
     - high
     - Cuts before rows, to 400 core-minutes and 70 minutes on 8 cores, 240 aimed at.
     - The cuts of note ci-01, each measured under equal load: the loop bench 42.1 to 37.7 core-minutes at tt
       (note loop-15), a quad sample 275.5 to 183.0 core-s (note cml-12), the noise bench 31.9 to 22.2 at tt
       (note noise-04). The CI run of 2026-12-24 20:29 UTC (``doc/runs/ci_2026-12-24_2029.md``), with R34's rows,
       took 729.4 core-minutes and 121 minutes on a machine that ran the same reference deck 1.3 times slower than in
       the morning, over the ceiling (``ci-budget``). The README's bench table is from that run.
   * - R40
     - The quad bench refuses the crossings, and an ``at`` point would get the corner's drive.
     - medium
     - Every bench takes any corner, crossing or ``at`` point and measures its own drive and landing there.
     - ``benches/spicerun.py`` gives every bench the point's process, vdd and temperature, from signoff's
       ``at`` or stand-alone from CORNER, SIGNOFF_VDD and SIGNOFF_TEMP (``tests/test_spicerun.py``). The quad,
       divider and noise benches measure the tank's landing, amplitude and resistance at the point
       (``benches/tank.py``, ``tests/test_tank_measure.py``), and the quad bench's pvt rows of R34 run at eight
       ``at`` points in CI. ``make crossings`` (``benches/crossings.py``) writes ``doc/runs/crossings.md``; its
       run of commit f0aea22 holds the block benches, and the divider, quad, vco, loop, model, noise and spur
       benches at the crossings are still to be run (``crossings-record``).
   * - R41
     - Smaller crossing misses: PFD reset delay, VFORCE hold, pump offset and mismatch, the TSPC bench's start
       and the divider above the fastest band at ss_cold.
     - medium
     - Mend each or state its reason.
     - ``doc/runs/crossings.md``; each miss is on the pending list (``crossing-pfd``, ``crossing-vforce``,
       ``crossing-cp-offset``, ``crossing-pump-mismatch``, ``crossing-tspc-bench``, ``crossing-divider``).
   * - R42
     - A duty detector comparing LPF(IP) with LPF(IN) reads their difference, while the error is common to
       the pair.
     - high
     - The sum of the pair's low-passes against a mid-supply tap of matched rppd; both converters trimmed.
     - Not built (``review-R42-R46-calibration``).
   * - R43
     - One XOR/XNOR pair balances 2.6 deg off quadrature from its own arc asymmetry.
     - high
     - A ring of four identical XOR cells, each output driving one A and one B pin.
     - Not built (``review-R42-R46-calibration``).
   * - R44
     - Calibrated rows in CI would cost about 690 core-minutes at ss.
     - high
     - Calibrated rows as recorded make targets; CI keeps the untrimmed rows with trims at mid-scale.
     - Not built (``review-R42-R46-calibration``).
   * - R45
     - A 3-bit amplitude code at 1.12 a step leaves 5 % for the threshold, about one sigma of the replica's
       mismatch.
     - high
     - A 4-bit code at about 1.06, replica and followers four times the area, aim at 0.9 Vth.
     - Not built (``crossing-vco-amplitude``, ``review-R42-R46-calibration``).
   * - R46
     - Three 5-bit searches after lock add 7.68 us, 21.4 us at ss against 20.
     - medium
     - Duty searches of both pairs together, then quadrature, started beside acquisition; LOCKED waits.
     - Not built (``review-R42-R46-calibration``).
