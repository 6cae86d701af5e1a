# Run: benches/pump.py at ss

- Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 benches/pump.py`
- Started: 2026-12-21T20:44Z (UTC); stand-alone corner header from benches/spicerun.py (corner ss); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date: cp with the steering and dump-follower changes
  of notes cpfix-01..03 (gates 8/20 um, 150 fF on ns, cascoded follower mirrors); bias and lf not changed by this run.
- Devices nominal (no mismatch sampling).
- Earlier runs of this bench (first-cut cp) are replaced by this one; their lock-like net current was 441.6 nA tt,
  284.0 nA ss, 677.1 nA ff (about 0.44 / 0.28 / 0.68 uA).

## Output: pump bench, corner ss (vdd 1.14 V, 105 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 1.01 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 59.0 | 58.9 | +0.13 |
| 0.348 | 61.1 | 61.1 | +0.13 |
| 0.447 | 62.7 | 62.6 | +0.11 |
| 0.545 | 64.0 | 63.9 | +0.07 |
| 0.644 | 65.5 | 65.4 | +0.15 |
| 0.742 | 67.2 | 67.0 | +0.24 |
| 0.841 | 68.7 | 68.4 | +0.51 |
| 0.890 | 69.7 | 69.0 | +1.01 |
span of (Iup+Idn)/2 over the window: 58.9 .. 69.4 uA

code 1 (nominal 150 uA): largest |mismatch| 1.18 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 117.0 | 116.8 | +0.11 |
| 0.348 | 121.4 | 121.3 | +0.11 |
| 0.447 | 124.3 | 124.2 | +0.10 |
| 0.545 | 126.4 | 126.4 | -0.01 |
| 0.644 | 129.0 | 128.9 | +0.08 |
| 0.742 | 133.2 | 132.9 | +0.28 |
| 0.841 | 136.8 | 136.0 | +0.56 |
| 0.890 | 139.0 | 137.3 | +1.18 |
span of (Iup+Idn)/2 over the window: 116.9 .. 138.1 uA

code 2 (nominal 225 uA): largest |mismatch| 1.41 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 174.1 | 174.0 | +0.10 |
| 0.348 | 181.1 | 180.9 | +0.10 |
| 0.447 | 185.2 | 185.1 | +0.09 |
| 0.545 | 187.8 | 187.9 | -0.06 |
| 0.644 | 191.2 | 191.2 | +0.01 |
| 0.742 | 198.1 | 197.5 | +0.33 |
| 0.841 | 204.4 | 203.1 | +0.63 |
| 0.890 | 208.1 | 205.2 | +1.41 |
span of (Iup+Idn)/2 over the window: 174.1 .. 206.7 uA

code 3 (nominal 300 uA): largest |mismatch| 1.70 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 230.3 | 230.1 | +0.08 |
| 0.348 | 240.3 | 240.0 | +0.10 |
| 0.447 | 245.4 | 245.3 | +0.05 |
| 0.545 | 248.5 | 248.7 | -0.09 |
| 0.644 | 252.5 | 252.6 | -0.03 |
| 0.742 | 261.4 | 260.5 | +0.35 |
| 0.841 | 271.4 | 269.5 | +0.73 |
| 0.890 | 277.3 | 272.6 | +1.70 |
span of (Iup+Idn)/2 over the window: 230.2 .. 275.0 uA

mismatch_max_pct = 1.700

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 5817.2 ohm
code 0: Icp = 64.28 uA, Icp*R1 = 0.3739 V
code 1: Icp = 126.90 uA, Icp*R1 = 0.7382 V
code 2: Icp = 188.54 uA, Icp*R1 = 1.0968 V
code 3: Icp = 249.40 uA, Icp*R1 = 1.4508 V
icp1_r1_v = 0.7382

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 3.07 mV
vforce_rout_ohm = 48.07
current for 10 mV: sink 138 uA, source 258 uA (sweep limit 300 uA)
vforce_i_min_ua = 138

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2510   (target 0.25)
vwin_high_v = 0.8870   (target vdd-0.25 = 0.890)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.401, cp 0.470
code 3, EN = 1, VCP = vdd/2: bias 0.401, cp 0.656
VFORCE = 1, code 1: bias 0.401, cp 0.448
p_bias_mw = 0.4009
p_cp_mw = 0.4701

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 42.50 uA (pin at 0.702 V); IREF_VCO = 110.40 uA (pin at 0.570 V)
VBN_CML = 0.8250 V: unit tail 2/0.5 um carries 99.6 uA at Vds 0.3 V, 115.8 uA at Vds 0.5 V; VMID = 0.5700 V
start-up from a 1 us supply ramp: IREF_CP 42.50 uA, IREF_VCO 110.40 uA, VBN_CML 0.8250 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 42.50 uA, IREF_VCO 110.40 uA, VBN_CML 0.8250 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift 0.272 mV/us -> net current about 19.64 nA (with C1 + C2 of the first cut, 72.3 pF)
vbp peak-to-peak over 1.3-1.5 us = 0.55 mV; dmp - VCP peak-to-peak = 6.37 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0067 mV/us -> 0.48 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 0.484
exit status 0
