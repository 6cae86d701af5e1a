Design review: findings R1 to R10 and what covers each
=======================================================

The plan's design review (findings R1 to R10, kept in the project's shared design notes) found ten ways the first
plan would fail. Each is listed here with its failing case, severity, the fix carried into the design, and the
test or run of this project that covers it, or the pending row (``signoff/pending``) that holds it until the part
that it tests is built. A run named here is recorded in ``doc/runs/`` with its command, corner and figures.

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
       half-period delay): PM >= 55 deg missed before any spread.
     - high
     - C1/C2 >= 30, fz = fc/5.6, R3C3 pole >= 10 fc; sized from the measured Kvco by ``model/loop_plan.py``.
     - Run: ``model/loop_plan.py`` at the measured Kvco and +-20 %, N = 30 and 31 (``doc/runs/loop_plan.md``).
       Pending: ``pm_filter``, ``pm_fallback`` (model bench, a later issue).
   * - R2
     - Icp from a beta multiplier goes as 1/(mu R): Icp R1 spreads 1.6-2.6x over corners and the loop leaves
       1.0-2.0 MHz.
     - high
     - IREF_CP = V/R on an rppd matched to R1 (``spice/bias.sp``); varactor slices at staggered DC levels
       (``spice/vco.sp``).
     - Run: ``benches/pump.py`` prints Icp R1 at tt, ss, ff (``doc/runs/pump_*.md``); the vco bench prints the
       Kvco spread over each band's landing range (``kvco_spread_*_pct``). Pending: ``bw_filter``,
       ``bw_fallback`` (model bench).
   * - R3
     - Plain SAR band search ends up to a step away, never tries code 000, cal_fail fires in ordinary use.
     - high
     - Sequencer keeps every trial's count and tries the untried neighbour (logic, a later issue); each band
       reaches s/2 + q + 20 MHz either side of f(VMID).
     - vco bench: ``reach_margin_*_mhz`` printed at every corner, both modes. Pending: ``logic_failures``
       (logic bench cases: mid-step, band edge, band 000 and 111).
   * - R4
     - Band overlap at ss only 8-14 % of a step with bands 1.3 steps wide.
     - high
     - Bands about 2.6 steps wide, step about 50 MHz (``spice/vco.sp``).
     - vco bench rows ``vco_overlap_filter`` and ``vco_overlap_fallback`` at tt, ss, ff (in CI).
   * - R5
     - Lock detected from frequency alone; no loss-of-lock, no ACQUIRE time-out; a held loop pumps into the rail.
     - high
     - Exact slip count, sticky LOL, time-out, park with VFORCE (logic, a later issue).
     - Pending: ``logic_failures``, ``logic_calfail``, ``locked_filter``, ``locked_fallback``.
   * - R6
     - VFORCE from a resistor divider can't hold VCP, so band search counts at a drifting VTUNE; divider fmax
       never checked against the fastest band; band search never runs on transistors.
     - high
     - VFORCE drives VCP through the pump's amplifier (``spice/cp.sp``); the first divider cell in CML sized for
       1.05 x the fastest band-0 frequency.
     - Run: ``benches/vforce.py`` (bias + cp + lf on transistors from C1 = 0 and from C1 = vdd, |VTUNE - VMID|
       at each count start, ``doc/runs/vforce_*.md``); run: ``benches/divider.py`` fmax at ss and ff
       (``doc/runs/divider_*.md``).
   * - R7
     - The frequency counter on FB is X at reset, +-1 ambiguous on aligned edges, and FB is unconstrained.
     - medium
     - Asynchronous reset released in the FB domain, fb_alive, sampling half a period away, FB in the SDC
       (logic, a later issue).
     - Pending: ``logic_reset_x``, ``logic_failures``, ``flow_*``.
   * - R8
     - Tank common mode at VDD feeds the CML buffer directly; a buffer output near 1 V starves the divider's
       clock pairs at ss.
     - medium
     - AC coupling into ``cmlbuf`` with its own gate bias, output common mode about 0.75 V.
     - Run: ``benches/divider.py`` prints the common modes from cmlbuf into div23_cml and quadgen at ss
       (``doc/runs/divider_ss.md``); each block file lists its ports' common modes.
   * - R9
     - CT = 30 pF lands in the medium regime; the pair may sit in triode at full swing; a large tail capacitor
       invites squegging.
     - high
     - CT sized from the ff conductances for alpha <= 0.2, switch <= 2 ohm, 2A <= Vth in both modes.
     - vco bench: starts from rest in both modes and exits non-zero on squegging; prints ``alpha_filter`` and
       ``alpha_fallback`` at each corner. Pending: the isf run (``isf-and-model``).
   * - R10
     - CI time: one model script run three times, kicks lost to the time step, whole-transistor settling runs
       far beyond 30 minutes a corner.
     - medium
     - Loop benches measure only the landing band; phase-accumulator VCO in the settling run; 50 steps a VCO
       cycle in the ten-cycle run; a table of bench times.
     - Recorded bench times in the README's bench table; the whole-transistor run's time in
       ``doc/runs/loop_full_tt.md``. Pending: the isf kick-size test (``isf-and-model``).
