# Bias block at the corners and crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Design

The bias block has no constant-gm core. IREF_CP and IREF_VCO both come from one V/R branch, in which an
amplifier holds VMID (vdd/2 from an rhigh divider) across RB, an rppd of the loop filter's R1 width. IREF_CP is
twice the branch current (50 uA at tt), as before, so Icp x R1 does not follow the resistor corner. IREF_VCO is
four times the branch current (100 uA at tt). rppd moves by about 1.5 % from 25 C to either end of the
temperature range, so both currents are flat in temperature and follow vdd / R.

VBN_CML comes from a replica loop. A unit CML tail (2 / 0.5 um, drain held near 0.3 V by a wide NMOS at
VBN_CML) draws its current through a 4 kohm rppd of the CML loads' width, and an amplifier drives VBN_CML until
the drop across that resistor equals 0.42 x vdd from a divider of three rhigh parts (45.4, 31.3 and 31.3 um
long). The unit tail current then goes as vdd / R, and a CML block's swing I x R_L holds at a fixed fraction of
vdd over the resistor corners. The held drop was vdd/3 at first, which left the unit tail at 82.5 uA at ss, and
0.42 x vdd brings ss back to the 100 uA at which cmlbuf and quadgen were sized (`doc/runs/crossings_quad.md`,
section 10).

Both amplifiers take their tail current from an NMOS diode fed by a 51 kohm rppd from VDD, so the block has no
zero-current state and no start-up circuit (`doc/runs/bias_startup.md`).

## 2. Runs

The bias runs of the pump bench were run once at each corner and crossing, outside CI. They run the bias block
on transistors with the pump bench's loads: the cp on IREF_CP, an NMOS 8 / 1 um diode on IREF_VCO and two unit
tails at VBN_CML with their drains held at 0.3 V and 0.5 V, the way note cross-02 made its table. Every figure
is a schematic figure.

    SIGNOFF_DIR=/tmp/runs/bias/bias_<corner> CORNER=<corner> BENCH_WORKERS=1 python3 benches/pump.py --bias-only

The runs of the held drop of 0.42 x vdd were made on 2026-12-23 between 21:11 and 21:21 UTC from the root of the
worktree, with `spice/bias.sp` as committed in 7dc20e1, one corner after another and each with SIGNOFF_DIR set to
a folder under /tmp/runs/cmlbias. Each took 60 to 104 s of wall time on a machine shared with other runs and
ended with exit status 0. The corner headers are those that `benches/spicerun.py` writes from its `CORNERS` and
`CROSSINGS` tables. The runs of the first held drop, vdd/3, were made at 2595631 between 19:34 and 19:39 UTC.

## 3. Outputs

The following table gives the block's outputs at the operating point. The bias power is taken with IREF_VCO into
the bench's 6 kohm stand-in and the cp at code 1, and it includes the IREF_CP and IREF_VCO currents.

| output | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| IREF_CP (uA)                          | 50.11  | 42.46  | 59.24  | 42.57  | 52.58  | 51.50  | 48.60  |
| IREF_VCO (uA)                         | 101.68 | 86.09  | 120.13 | 88.28  | 105.74 | 104.84 | 98.52  |
| unit CML tail, Vds 0.3 V (uA)         | 125.4  | 100.1  | 153.1  | 113.5  | 119.4  | 116.1  | 128.9  |
| unit CML tail, Vds 0.5 V (uA)         | 140.6  | 116.5  | 168.2  | 122.2  | 143.6  | 138.7  | 140.1  |
| unit CML tail at vdd/3 held, Vds 0.3 V (uA) | 102.5 | 82.5 | 124.8 | 91.2  | 99.9   | 96.4   | 104.5  |
| replica load (ohm)                    | 3974.0 | 4427.9 | 3555.4 | 4328.9 | 3634.6 | 3634.6 | 4328.9 |
| replica I x R_L (mV)                  | 501.7  | 470.3  | 532.3  | 472.7  | 476.8  | 466.3  | 534.7  |
| 0.42 x vdd (mV)                       | 504.0  | 478.8  | 529.2  | 478.8  | 478.8  | 478.8  | 529.2  |
| unit tail at Vds 0.3 V x load (mV)    | 498.1  | 443.2  | 544.5  | 491.5  | 434.1  | 422.0  | 558.0  |
| replica tail drain (V)                | 0.306  | 0.347  | 0.279  | 0.254  | 0.368  | 0.377  | 0.257  |
| VBN_CML (V)                           | 0.7684 | 0.8267 | 0.7190 | 0.7680 | 0.7729 | 0.8821 | 0.6793 |
| bias power (mW)                       | 0.422  | 0.338  | 0.527  | 0.341  | 0.424  | 0.412  | 0.433  |

The replica's drop stays within -2.6 % and +1.0 % of 0.42 x vdd. The load is measured at each corner, so the
remainder is the divider's ratio and the amplifier's error (finite gain and systematic offset). A unit tail with
its drain at 0.3 V differs from the replica by the replica tail's own drain voltage, which moves from 0.254 to
0.377 V. The unit tail spans 100.1 (ss) to 153.1 uA (ff), and 113.5 to 128.9 uA over the four crossings. The
IREF outputs do not depend on the held drop and are those of the first runs.

IREF_VCO spans 88.3 to 105.7 uA over the four crossings, within +-15 % of 100 uA. At the corners it spans 86.1
(ss) to 120.1 uA (ff). The ff corner puts vdd 5 % high on rppd 10 % low, so it lies 18 % above tt and outside
+-15 %. Temperature alone moves it by 2.5 % (ss against ss_cold, which differ in temperature only), against a
factor of 1.71 for the constant-gm core (note cross-02).

The bias power is 0.422 mW at tt, against the budget of 0.6 mW (0.392 mW with vdd/3 held). The largest figure is
0.527 mW at ff, and ff_hot_low gives 0.424 mW.

## 4. VBN_CML loop

The loop was checked with a 2 uA current stepped into VBN_CML at 1 us and out at 3 us, with the bench's two unit
tails as the only load on VBN_CML besides the block's own 1 pF. The CML blocks' tail gates add capacitance in
the product, which lowers the crossover further. The following table gives the response of both edges, which
agree within 2 ns.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| VBN_CML move for 2 uA (mV) | 9.50 | 17.25 | 5.60 | 8.22 | 14.36 | 17.41 | 5.60 |
| overshoot (%)              | 0.5  | 0.0   | 7.8  | 2.5  | 0.0   | 0.0   | 9.7  |
| 2 % settling (ns)          | 12   | 34    | 13   | 18   | 22    | 29    | 16   |

The largest overshoot, 9.7 % at ff_wcs (7.3 % with vdd/3 held), would correspond to a phase margin of about 60
degrees in a second-order loop. The block started from both supply ramps (1 us and 50 us, no solver aid) at every
corner and crossing, within 2 % of its operating point 20 us after the ramp's end.

## 5. Before the change

The constant-gm block of note cross-02 gave IREF_VCO of 64.4 to 154.1 uA and a unit tail of 68.2 to 129.8 uA
over the crossings, and 0.538 mW at ff_hot_low (note cross-10). The pump bench at tt with the old block, run on
2026-12-23 at 19:20 UTC from an export of commit d6dc342, gave IREF_CP 49.98 uA, IREF_VCO 100.89 uA, a unit
tail of 101.7 uA and 0.410 mW.

    SIGNOFF_DIR=/tmp/runs/bias/before_pump_tt CORNER=tt BENCH_WORKERS=1 python3 benches/pump.py

## 6. Downstream at tt

The pump bench and the pll_top operating point were run at tt with the new block and, for comparison, from an
export of commit d6dc342 (the constant-gm block) into /tmp/bias_before. Both series ran on 2026-12-23, the new
one from the worktree at 2595631 (times UTC, at the start of each run). Every run ended with exit status 0, and every figure is a schematic figure.

    CORNER=tt BENCH_WORKERS=1 python3 benches/pump.py                    # 19:20 (old), 19:43 (new)
    CORNER=tt BENCH_WORKERS=1 python3 benches/top_op.py                  # 19:37 (old), 19:43 (new)
    CORNER=tt BENCH_WORKERS=1 python3 benches/top_op.py --op-only        # 19:41 (old), 19:47 (new)
    CORNER=tt BENCH_WORKERS=1 python3 benches/top_op.py --op-only --no-aid   # 19:47 (new only)

Each command had SIGNOFF_DIR set to a folder under /tmp/runs/bias. The following table compares the figures.

| figure | constant-gm block | new block |
|---|---|---|
| IREF_CP (uA)                                  | 49.98  | 50.11  |
| IREF_VCO (uA)                                 | 100.89 | 101.68 |
| unit CML tail, Vds 0.3 V (uA)                 | 101.7  | 102.5  |
| Icp at VMID, codes 0 to 3 (uA)                | 75.98, 150.55, 223.95, 296.40 | 76.16, 150.91, 224.49, 297.11 |
| Icp x R1, code 1 (V)                          | 0.6466 | 0.6482 |
| largest up / down mismatch (%)                | 1.362  | 1.365  |
| VFORCE output resistance (ohm), VCP - VMID (mV) | 28.99, 0.89 | 28.96, 0.90 |
| VWIN thresholds (V)                           | 0.2650, 0.9350 | 0.2650, 0.9350 |
| lock-like net current (nA), EN = 0 leak (nA)  | -87.27, 0.562 | -87.86, 0.562 |
| bias power (mW), cp power (mW)                | 0.410, 0.5843 | 0.392, 0.5857 |
| pll_top open loop, band 2, VCP at VMID: f (GHz) | 3.860070 | 3.860037 |
| pll_top open loop: divider ratio, power (mW)  | 31, 19.9368 | 31, 19.9918 |
| pll_top op: IREF_CP pin, VBN (V)              | 0.7069, 0.7139 | 0.7073, 0.7158 |
| pll_top op: supply current (mA), with the aid | 16.3926 | 16.4347 |

Icp moves by 0.24 % with IREF_CP, and the open-loop frequency by 8.5 ppm (33 kHz). The pll_top operating point
converges without the solver aid at tt as well (16.4836 mA, IREF_CP pin and VBN as with the aid).

The vco bench was also run at tt with its default run, from the worktree at 2595631 (19:52 UTC, exit status 0,
schematic).

    SIGNOFF_DIR=/tmp/runs/bias/after_vco_tt CORNER=tt BENCH_WORKERS=1 python3 benches/vco.py

The vco bench takes IREF (100 uA) and VBN from bench sources, so the bias block is not in its decks. Its six rows
are met, as the following table shows, and its frequencies lie within 0.04 % of `doc/runs/vco_tt.md`, which was
recorded at an earlier commit.

| row | limit | tt, this run | tt, `doc/runs/vco_tt.md` |
|---|---|---|---|
| vco_fmin_filter (GHz)            | <= 3.72 | 3.51144 | 3.51236 |
| vco_fmax_filter (GHz)            | >= 3.91 | 4.13573 | 4.13649 |
| vco_overlap_filter (% of a step) | >= 20   | 428.0   | 426.4   |
| vco_fmin_fallback (GHz)          | <= 3.72 | 3.53098 | 3.52979 |
| vco_fmax_fallback (GHz)          | >= 3.91 | 4.12568 | 4.12628 |
| vco_overlap_fallback (% of a step) | >= 20 | 430.1   | 428.7   |

The runs above were made with vdd/3 held. With 0.42 x vdd held the pll_top operating point and the open-loop run
were made once more at tt (21:22 and 21:27 UTC, tree at 3449e63 and 72a5f03, with SIGNOFF_DIR under
/tmp/runs/cmlbias, exit status 0, schematic).

    CORNER=tt BENCH_WORKERS=1 python3 benches/top_op.py --op-only
    CORNER=tt BENCH_WORKERS=1 python3 benches/top_op.py

The following table compares them with the runs above.

| figure | vdd/3 held | 0.42 x vdd held |
|---|---|---|
| pll_top op: VBN (V)                                   | 0.7158   | 0.7684   |
| pll_top op: supply current (mA), with the aid         | 16.4347  | 17.2550  |
| pll_top open loop, band 2, VCP at VMID: f (GHz)       | 3.860037 | 3.858093 |
| pll_top open loop: divider ratio, power (mW)          | 31, 19.9918 | 31, 20.9995 |

The IP draws 21.0 mW at tt with the larger CML currents, against the specification's 50 mW, and quadgen's share
is 11.07 mW on the quad bench (`doc/runs/crossings_quad.md`, section 10). The open-loop frequency moves by
-1.94 MHz (-0.05 %).

## 7. Not run

The loop, cp_offset, vforce, noise and spur benches, which hold the bias block, were not rerun. At tt the block's
IREF outputs are within 0.8 % of the former ones. At ss and ff they are not: IREF_VCO is 86.1 uA at ss (110.4 uA
before) and 120.1 uA at ff (97.2 uA before), and the unit tail, with 0.42 x vdd held, 100.1 uA at ss and
153.1 uA at ff (99.6 and 102.6 uA before). The loop rows at ss and ff, the VCO's amplitude and start-up ratio
with the product's IREF_VCO, and the divider bench with the block's VBN_CML are therefore still to be judged at
those corners. The full pump bench was run at tt alone, with vdd/3 held.
