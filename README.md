# baztailpll

baztailpll is an integer-N LC charge-pump clock PLL, product IP for the PHY of a wide stacked-memory interface, on
IHP SG13G2 at 1.2 V ±5 % from −40 to 105 °C. It takes a 125 MHz reference and divides by 30 or 31, so that its LC
VCO runs at 3.75 or 3.875 GHz; a CML divide-by-two turns that into four quadrature clocks at 1.875 or
1.9375 GHz, each loaded by 20 fF. Its mark is a cap_cmim tail filter on the NMOS cross-coupled VCO, sized in the
large-capacitor regime of the tail ISF analysis (α = 1 − exp(−T0/τ) ≤ 0.2), with a register bit (TAIL_EN) that
switches it out; both modes lock and both are measured.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`, with
the reason for each size beside the device. This landing is the first whole loop on first-cut transistors
(issue 2); the logic, the phase-domain model, the ISF code, the noise and spur benches and the drawn quadrature
divider come in later issues, and `signoff/pending` lists every part and row not built or not met yet.

## Block diagram

```
 REF 125M ──►┌─────┐ UP/UPB ┌──────┐ VCP ┌────┐ VTUNE ┌──────────────────────────┐ OUTP/N ┌──────────┐   IP IN
             │ pfd │───────►│  cp  │────►│ lf │──────►│ vco + coil (pi, Q = 10)   │─┬─ac──►│ cmlbuf q │─►quadgen─► QP QN
        FB ┌►│     │ DN/DNB │      │     └────┘       │ tail Mt ║ CT + Msw (CT in │ │      └──────────┘ (÷2, 4 × CML→CMOS,
           │ └─────┘        └──────┘                  │ when TAIL_EN = 1)         │ │                     20 fF each)
           │        VFORCE → VMID, VWIN ▲ replica      │ bank B2..B0, varactor     │ │      ┌──────────┐
           │                                          └──────────────────────────┘ └─ac──►│ cmlbuf d │─►div23_cml─►3 × div23_tspc
           └──────────────────────── FB (÷N, N = 16 + P[3:0]: 30 or 31) ◄───────────────────└──────────┘
   bias: IREF_CP = V/R (rppd matched to R1), IREF_VCO (constant gm), VBN_CML (CML replica), VMID = vdd/2
```

`spice/pll_top.sp` wires the ten leaf blocks (bias, pfd, cp, lf, vco, coil, cmlbuf, div23_cml, div23_tspc,
quadgen); the decks `.include` it.

## Results

Schematic figures (no layout yet). Each names the run that made it: corner, bench and command; the records
are in `doc/runs/`.

Runs named: **CI** = the signoff run of `.ci/run` on a clean clone of the commit of 21:29 UTC, 2026-12-21 (benches
`loop_filter`, `loop_fallback`, `quad`; corner as given). That run ended SIGNOFF FAIL on the six vco rows alone:
its vco benches were stopped at 22:06 UTC, since they would have overrun the 60-minute time-out of that commit
(`doc/notes/loop-07-ci-time.md`); every other miss was open on the pending list (`doc/runs/ci_2026-12-21.md`).
The time-outs are now set from it; **vco-sim** = `signoff sim signoff/baztailpll.toml vco --corner tt`,
20:56 UTC; **vco-ss/ff** = the same at ss and ff, 22:17 UTC, on the final commit's code (the same figures as the
stand-alone runs in `doc/runs/vco_ss.md`, `vco_ff.md`). Every figure is a schematic figure (no layout yet). The loop benches at ff give no figure: pll_top
finds no operating point at ff (`doc/notes/loop-05-ff-operating-point.md`; pending).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| vco_fmin_filter / _fallback (GHz) | ≤ 3.72 | 3.561 / 3.566 | 3.511 / 3.515 | 3.606 / 3.612 | vco-sim (tt), vco-ss/ff |
| vco_fmax_filter / _fallback (GHz) | ≥ 3.91 | 4.163 / 4.165 | 4.105 / 4.106 | 4.212 / 4.216 | vco-sim (tt), vco-ss/ff |
| vco_overlap_filter / _fallback (% of a step) | ≥ 20 | 381 / 364 | 281 / 262 | 524 / 510 | vco-sim (tt), vco-ss/ff |
| lock_tt_filter, lock_err_filter (ps) | ≤ 25 | **13.85** | 14.25 | no figure (pending) | CI, loop_filter |
| lock_tt_fallback, lock_err_fallback (ps) | ≤ 25 | **9.68** | 16.90 | no figure (pending) | CI, loop_fallback |
| count_err_filter / _fallback | 0 | 0 / 0 | 0 / 0 | no figure (pending) | CI |
| correction_filter / _fallback (mV) | ≥ 0.5 | 18.54 / 18.02 | 14.05 / 6.08 | no figure (pending) | CI |
| power_filter / _fallback (mW, every analog block) | ≤ 50 at tt | **11.69** / 11.87 | (9.86 / 10.07) | | CI |
| quad_err (deg, 20 mismatch samples) | ≤ 2 at ss | | 4.64 (missed, pending) | | CI, quad |
| duty_min / duty_max (%, 20 mismatch samples) | 48 … 52 at ss | | 48.67 / 52.00 | | CI, quad |
| bw, pm, lock time, rj, ref spur, pn_gain | | not built yet (model, noise and spur benches; pending) | | | |
| logic and flow rows | | not built yet (pending) | | | |

Also measured (not rows): the loop settles from a 1 ns phase error to within 25 ps in 0.43 µs at tt (filter)
and 2.3-2.5 µs at ss; Kvco at the lock point 473 MHz/V (tt, filter, band 2) and 405 MHz/V (tt, fallback,
band 4); the divider counts 31 and 30 on transistors in every open-loop run; the ten cycles on transistors
bring FB's 100 ps error to 79 ps (tt, filter) with 31 VCO cycles in every interval. The lock transient of the
settling run at tt is `doc/plots/lock_tt_filter.png` (stand-alone `make loop` run, 21:00 UTC, the same figures
as CI); the VCO's tuning curves are `doc/plots/vco_tuning.png` (vco bench at tt). Block figures at the three
corners (pump, VFORCE hold, PFD, dividers, quadgen) are in `doc/runs/`; the design review's findings and the
run covering each are in `doc/design_review.rst`.

## What the project needs

- `signoff`, the project's sign-off command (installed on this kind of machine at /opt/signoff). It judges every
  row of the specification (`signoff/baztailpll.limits.toml`, locked) on the project's benches at the corners tt,
  ss and ff. **Only SIGNOFF PASS is signed off.** This landing aims at SIGNOFF OPEN: every row that is missed or not
  built yet stands in `signoff/pending`, each with its reason, and CI prints that list; the last CI run on a
  clean clone ended SIGNOFF FAIL only because its vco benches were stopped (see Results).
- ngspice 45 with OSDI (the kit's PSP models), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
  Python 3 with NumPy, SciPy, Matplotlib and pytest (`.ci/run` installs the Python packages), GNU make.

## Two commands

On a fresh clone:

    make loop      # the main job: the closed loop on transistors at tt, tail filter in (CORNER=, TAIL=filter|fallback)
    make test      # pytest on every measurement the benches make (tests/, cases in tests/cases/)

`make loop` runs `benches/loop.py`: the landing band measured on `pll_top`, the settling run (transistor bias,
PFD, pump and filter with the VCO and dividers as a fitted phase accumulator), and ten reference cycles on
transistors alone; it writes the lock transient to `doc/plots/lock_<corner>_<tail>.png`. `make loop FULL=1`
runs the whole-transistor settling run instead (`doc/runs/loop_full_tt.md` has its time).

Other targets: `make vco`, `make pump`, `make vforce`, `make divider`, `make quad`, `make pfd`, `make tspc`
(each with `CORNER=tt|ss|ff`), `make behav` (the behavioural loop, a design aid), `make signoff`.
CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on each configuration in
`signoff/`, and prints `signoff/pending`.

## Benches

The benches of `signoff/baztailpll.toml` (command benches; each runs one ngspice a run folder, one thread a run).
Times are wall minutes of one corner, measured in the signoff run named below, with all corners and benches
running side by side on 8 cores.

| bench | what it runs | cells | minutes in CI (a corner) | budget (architecture) |
|---|---|---|---|---|
| `vco` | vco + coil + two cmlbuf loads: 8 bands × 7 tuning voltages × 2 modes, each from rest (112 runs) | vco, coil, cmlbuf | about 65 (projected: 61 of 112 runs in 35 minutes in the CI run, stopped there; 5.5 alone with 6 workers) | 3 |
| `loop_filter` | pll_top open loop (landing band, ratio), settling run, ten cycles on transistors; N = 31 | all ten | 41.9 (tt), 41.1 (ss), 3 (ff, fails at the operating point) | 6 |
| `loop_fallback` | as loop_filter, tail capacitor out, N = 30 | all ten | 44.9 (tt), 42.3 (ss) | 6 |
| `quad` | cmlbuf + quadgen at 3.875 GHz, 20 fF a load; 20 mismatch samples at ss | cmlbuf, quadgen | about 2 for 20 samples | 4 in all |

Every bench is over its budget: the vco bench runs 112 separate start-ups, and each loop bench's open-loop
runs and ten cycles simulate the whole chip at 50 steps a VCO cycle, all sharing 8 cores (about 60 ngspice
runs at a time). The whole `.ci/run` is projected at about 70 minutes (the vco bench with everything else beside
it); the CI run above took 46 minutes with its vco benches stopped after 37. The time-outs of the benches (`minutes`) are set from these runs. This is a design failure against the 30-minute aim (`doc/notes/loop-07-ci-time.md`).

## Folders

`spice/` the blocks and `pll_top.sp` · `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures
waveforms) · `behav/` the behavioural loop · `model/loop_plan.py` loop-filter sizing from the measured Kvco ·
`signoff/` configuration, locked limits, pending list · `tests/` pytest and its cases · `doc/` the design review
table (`design_review.rst`), run records (`runs/`), design-failure notes (`notes/`) and plots (`plots/`).
