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

RESULTS_TABLE

## What the project needs

- `signoff`, the project's sign-off command (installed on this kind of machine at /opt/signoff). It judges every
  row of the specification (`signoff/baztailpll.limits.toml`, locked) on the project's benches at the corners tt,
  ss and ff. **Only SIGNOFF PASS is signed off.** Today the run ends SIGNOFF OPEN: every row that is missed or not
  built yet stands in `signoff/pending`, each with its reason.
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

BENCH_TABLE

## Folders

`spice/` the blocks and `pll_top.sp` · `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures
waveforms) · `behav/` the behavioural loop · `model/loop_plan.py` loop-filter sizing from the measured Kvco ·
`signoff/` configuration, locked limits, pending list · `tests/` pytest and its cases · `doc/` the design review
table (`design_review.rst`), run records (`runs/`), design-failure notes (`notes/`) and plots (`plots/`).
