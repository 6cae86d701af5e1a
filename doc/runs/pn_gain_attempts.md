# Attempts at the filter's phase-noise gain at tt

## 1. Design and row

The VCO is an NMOS cross-coupled LC oscillator whose tail node carries the filter CT (75 pF of cap_cmim) to
ground through Msw when TAIL_EN is high. Of CT, CT1a (9.4 pF) sits straight on Msw and the other 66 pF reach it
through Rd (30 ohm), which damps the envelope loop (doc/notes/vco-01-squegging.md). With TAIL_EN low the tail
node sees only the mirror and Msw's junction. The stretch row asks that filter mode lower the VCO's phase noise
at 1 MHz by 3 dB or more against fallback at the worst corner, in the ISF estimate. pn_gain is L_fallback(1 MHz)
less L_filter(1 MHz), positive when the filter is better.

This record holds a baseline and three design attempts at tt, each run on a scratch copy of the committed tree.
No committed netlist was changed.

## 2. Method

Each attempt is a git worktree of commit 5d293e3 under build/pn_gain/ with spice/vco.sp patched as shown in
section 5. A scratch driver (not committed) ran, from the repository root of that copy, the ISF estimate of both
modes at one point and the VCO bench's short runs in filter mode.

```
git worktree add --detach build/pn_gain/aN HEAD        # then apply the patch of section 5 to spice/vco.sp
cd build/pn_gain
CORNER=tt BENCH_WORKERS=3 python3 drive.py aN --noise --checks --out aN.json
CORNER=ff BENCH_WORKERS=3 python3 drive.py aN --checks --out aN_ff.json
```

The driver's work is these calls, with the copy's isf/ and benches/ on the path.

```
r = isf.vco_noise.vco_noise(tail_en, 2, 0.645, folder, workers=3)     # tail_en 1, then 0
L = 10 * log10(isf.vco_noise.L(r, 1e6))
specs = [(0, 1, hi, "rest"), (7, 1, lo, "rest"), (0, 1, hi, "preset"), (7, 1, lo, "preset"), (2, 1, 0.645, "preset")]
figs, waves, rest, _ = vco.run_points(specs, folder, extra_jobs=[(vco.rest_deck(vdd, 1), ...)])
vco.envelope_figures(t, v(outp) - v(outn), 40e-9)                      # the two starts from rest
```

- Point: band 2, VCP held at 0.645 V, the channel's VTUNE of doc/runs/noise_tt.md, the same in both modes and
  every attempt. VTUNE settled at 0.645 V in filter mode and 0.649 V in fallback.
- Corner: tt models and passives, 1.2 V, 25 C, from the stand-alone header of benches/spicerun.py. The squegging
  and amplitude runs were repeated at ff (1.26 V, hi = 1.01 V) for the attempts that change the tail node or
  the amplitude, since ff band 0 is the least damped case of note vco-01.
- Checks, filter mode: squegging from rest in band 0 at the top of the window and band 7 at the bottom (40 ns,
  envelope modulation over the last 10 ns against the bench's 5 %), the largest differential peak against the
  pair's Vth at its rest point (2A ≤ Vth, review R9), and the tuning ends (band 0 at the top, band 7 at the bottom
  of the window) against the committed circuit.
- Date: 2026-12-23, 05:50 to 06:12 UTC, on three cores beside a CI run.
- Core time is the user and system time of each driver process, ngspice included. Within it the ISF
  estimate's own ledger read 213 to 225 core-seconds in filter mode and 155 to 165 in fallback.

## 3. Figures

The phase noise at 1 MHz and the gain of each run are listed below. The baseline is the committed circuit rerun
this way, which reads pn_gain −2.93 dB against the −3.53 dB of doc/runs/noise_tt.md at nearly the same point.

| run | change | L filter dBc/Hz | L fallback dBc/Hz | pn_gain dB | amplitude filter / fallback V | α filter / fallback | core-min |
|---|---|---|---|---|---|---|---|
| baseline | none | −113.35 | −116.28 | −2.93 | 0.354 / 0.399 | 0.137 / 1.000 | 8.0 |
| 1 | CT1b onto Msw, Msw twice as wide | −113.67 | −116.24 | −2.57 | 0.354 / 0.381 | 0.136 / 1.000 | 9.3 |
| 2 | 300 uA tail leg on in filter mode | −113.69 | −116.55 | −2.86 | 0.399 / 0.399 | 0.146 / 1.000 | 9.5 |
| 3 | attempt 2 with the tail mirror at L = 2 um | −115.90 | −116.46 | −0.56 | 0.402 / 0.388 | 0.147 / 1.000 | 9.6 |
| 3b | the tail mirror at L = 2 um alone | −115.03 | −116.51 | −1.48 | 0.355 / 0.389 | 0.137 / 1.000 | 8.1 |

Amplitude is the fundamental peak of v(OUTP) − v(OUTN) from the ISF run. The whole set took 44 core-minutes.

Each VCO source's share at 1 MHz in dBc/Hz is listed below, split into its white and flicker parts, which the
estimate computes from Γ_eff,rms with the white PSD and from the ISF's mean c0 with the 1/f coefficient K.

| run | mode | tail | tail white | tail flicker | tail c0 | tail K A² | pair | tank | tank Γ_eff,rms |
|---|---|---|---|---|---|---|---|---|---|
| baseline | filter | −117.23 | −129.77 | −117.48 | 0.080 | 3.2e-14 | −119.34 | −118.04 | 0.773 |
| baseline | fallback | −122.90 | −128.06 | −124.48 | −0.040 | 3.2e-14 | −121.19 | −119.66 | 0.721 |
| 1 | filter | −118.35 | −129.03 | −118.74 | 0.069 | 3.2e-14 | −119.11 | −117.95 | 0.779 |
| 1 | fallback | −128.80 | −129.58 | −136.59 | −0.009 | 3.2e-14 | −120.19 | −118.90 | 0.753 |
| 2 | filter | −116.99 | −130.32 | −117.19 | 0.083 | 3.9e-14 | −120.20 | −118.79 | 0.799 |
| 2 | fallback | −124.21 | −128.17 | −126.45 | −0.032 | 3.2e-14 | −121.22 | −119.66 | 0.721 |
| 3 | filter | −125.29 | −130.35 | −126.91 | 0.083 | 4.2e-15 | −120.13 | −118.85 | 0.797 |
| 3 | fallback | −128.11 | −128.48 | −138.97 | −0.023 | 3.4e-15 | −120.54 | −119.12 | 0.747 |
| 3b | filter | −125.12 | −129.40 | −127.15 | 0.081 | 3.3e-15 | −119.32 | −117.79 | 0.796 |
| 3b | fallback | −128.05 | −128.38 | −139.34 | −0.022 | 3.3e-15 | −120.64 | −119.15 | 0.746 |

The filter-mode checks are listed below. The limits are the vco bench's 5 % modulation and 2A ≤ Vth, with Vth
0.498 V at tt and 0.473 V at ff. The committed bench records 0.37 % modulation and 0.437 V at ff in filter mode
(doc/runs/vco_ff.md).

| run | squegging b0 / b7 at tt % | squegging b0 / b7 at ff % | largest 2A at tt V | largest 2A at ff V | fmax / fmin at tt GHz | verdict of the checks |
|---|---|---|---|---|---|---|
| baseline | 0.34 / 0.08 | not run | 0.402 | not run | 4.1357 / 3.5115 | pass |
| 1 | 0.65 / 0.09 | 1.79 / 0.07 | 0.405 | 0.447 | 4.1355 / 3.5114 | pass, damping weaker |
| 2 | 0.19 / 0.09 | 0.14 / 0.10 | 0.455 | 0.488 | 4.1335 / 3.5106 | 2A above Vth at ff |
| 3 | 0.14 / 0.07 | 0.16 / 0.09 | 0.456 | 0.487 | 4.1334 / 3.5104 | 2A above Vth at ff |
| 3b | 0.27 / 0.08 | not run | 0.401 | not run | 4.1357 / 3.5114 | pass at tt |

Every start from rest agreed with its preset run within 0.8 MHz and every α stayed within R9 (≤ 0.2 filter,
≥ 0.9 fallback).

## 4. Attempts

### 4.1 Attempt 1, a lower-resistance CT branch

Notes isf-04 and noise-01 blame the CT branch's series resistance. By hand the branch reads about 2.1 − j4.3 ohm at f0,
Msw's 1.5 ohm outweighing Rd behind CT1a, so the attempt halves Msw's Ron and doubles the undamped part, moving
CT1b (9.4 pF) from the Rd node onto Msw. CT stays 75 pF and 56.6 pF remain behind Rd. The tail node's impedance
at f0 falls, so the tail ISF falls (Γ_eff,rms 0.042 to 0.035) while the white current PSD rises (1.7e-21 to
2.8e-21 A²/Hz). The gain moves by 0.4 dB only. The split in section 3 shows why. The filter-mode tail term is
flicker noise brought up by the tail ISF's mean, and its white part sits at −130 dBc/Hz in every run, so the
CT branch's white noise was never what set L. The attempt lowered c0 a little (0.080 to 0.069), and that is
the whole of its gain. It also weakens the envelope damping, to 1.8 % modulation at ff in band 0, and the
larger Msw junction lowers the fallback amplitude by 5 %.

### 4.2 Attempt 2, the filter mode's amplitude restored

The filter mode's amplitude is 11 % below fallback's. A 300 uA leg (Mt2's size) switched by TAIL_EN raises the
tail by about 13 % in band 2 in filter mode only, and the amplitude comes to 0.399 V, equal to fallback.
The pair and tank terms improve by 0.9 and 0.8 dB. The tail term grows with the current (K 3.2e-14 to
3.9e-14), so L moves by 0.3 dB and pn_gain by 0.1 dB. At ff the filter mode's largest 2A becomes 0.488 V
against Vth 0.473 V, so the leg breaks 2A ≤ Vth there. The bench's `itail_ma` sums Mt and its three code legs
and does not see the added leg.

### 4.3 Attempt 3, the tail mirror's flicker

Attempts 1 and 2 show that the filter-mode tail term is the tail current's flicker noise. K is the same in both
modes, and filter mode's tail ISF mean of about 0.08 upconverts it, where fallback's mean is 0.01 to 0.04. Md
(4/0.5 um) is mirrored 22 times through the gate filter, whose 2.7 MHz corner passes flicker near 1 MHz. By hand
its share of K is then about 22 times Mt's own, which the runs did not separate. The attempt draws Md, Mt and every leg at L = 2 um with W four times larger, the same W/L
and currents, which cuts the flicker PSD of the mirror by about 16. It keeps attempt 2's leg, also at L = 2 um.
K falls from 3.9e-14 to 4.2e-15 A², the tail term from −117.0 to −125.3 dBc/Hz and L filter to −115.90 dBc/Hz.
Fallback gains little, since its tail term was small. pn_gain comes to −0.56 dB, the best of the runs, and
misses the row by 3.56 dB. The leg still breaks 2A ≤ Vth at ff. The longer mirror adds junction capacitance to
the tail node (fallback C_tail 1.15 to 1.32 pF), and fallback's amplitude falls by 3 %.

Run 3b takes the longer mirror alone to separate the two changes. It gives pn_gain −1.48 dB with the
committed amplitudes, so the mirror is worth about 1.5 dB and the leg about 0.9 dB more.

## 5. Changes

Attempt 1 changed spice/vco.sp as follows.

```
@@ -47 +47 @@
-XCT1b    TAILN   CB      cap_cmim w=79.2u l=79.2u
+XCT1b    TAILN   CS      cap_cmim w=79.2u l=79.2u
@@ -52 +52 @@
-XMsw     CS      TAIL_EN VSS     VSS     sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
+XMsw     CS      TAIL_EN VSS     VSS     sg13_lv_nmos w=960u l=0.13u ng=192 as=185.4p ad=182.4p ps=1054.2u pd=1033u
```

Attempt 2 added a leg, its switch and a wire load.

```
@@ -33,0 +34 @@
+XMtf     TAILN   GT      STF     VSS     sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
@@ -38,0 +40 @@
+XStf     STF     TAIL_EN VSS     VSS     sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
@@ -198,0 +201 @@
+Cw5d     STF     VSS     1f
```

Attempt 3 is attempt 2 with the mirror lengthened. Run 3b has the same mirror lines without XMtf, XStf and Cw5d.

```
@@ -24 +24 @@
-XMd      IREF    IREF    VSS     VSS     sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
+XMd      IREF    IREF    VSS     VSS     sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=25.44u pd=18.08u
@@ -30,4 +30,5 @@
-XMt      TAILN   GT      VSS     VSS     sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
-XMt0     TAILN   GT      ST0     VSS     sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
-XMt1     TAILN   GT      ST1     VSS     sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
-XMt2     TAILN   GT      ST2     VSS     sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
+XMt      TAILN   GT      VSS     VSS     sg13_lv_nmos w=352u l=2u ng=88 as=71.68p ad=66.88p ps=420u pd=385.44u
+XMt0     TAILN   GT      ST0     VSS     sg13_lv_nmos w=12u l=2u ng=3 as=3.18p ad=2.28p ps=20.12u pd=13.52u
+XMt1     TAILN   GT      ST1     VSS     sg13_lv_nmos w=24u l=2u ng=6 as=6.36p ad=4.56p ps=40.24u pd=27.04u
+XMt2     TAILN   GT      ST2     VSS     sg13_lv_nmos w=48u l=2u ng=12 as=12.72p ad=9.12p ps=80.48u pd=54.08u
+XMtf     TAILN   GT      STF     VSS     sg13_lv_nmos w=48u l=2u ng=12 as=12.72p ad=9.12p ps=80.48u pd=54.08u
@@ -38,0 +40 @@
+XStf     STF     TAIL_EN VSS     VSS     sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
@@ -198,0 +201 @@
+Cw5d     STF     VSS     1f
```

The trailing comments of the changed lines are left out above. The area parameters of the longer devices were
scaled by hand from the committed fingers and are not drawn.

## 6. Verdict

No attempt meets the row. The best figure is −0.56 dB (attempt 3), 3.56 dB short, and that attempt breaks
2A ≤ Vth at ff. The best figure that keeps the committed amplitudes is −1.48 dB (run 3b). No change is carried.

## 7. Misses and limits

- Only tt was run for L. The row is judged at the worst corner, and ss and ff were not estimated for any
  attempt.
- Each figure rests on one ISF run. The committed circuit gave −2.93 dB here and −3.53 dB in the noise bench at
  nearly the same point. Fallback's L moved by up to 0.3 dB between runs whose fallback circuit barely differs
  (baseline and attempt 2), mostly through the tail ISF's mean, so differences below about 0.5 dB are not
  resolved.
- Fallback mode was not checked for squegging, tuning ends or start-up margin. Attempts 1, 3 and 3b add
  junction capacitance to its tail node and lower its amplitude by 3 to 5 %.
- Run 3b was not repeated at ff.
- The longer mirror's larger gate capacitance on GT and its effect on the bias start-up were not examined.
