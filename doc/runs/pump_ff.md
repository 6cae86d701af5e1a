# Run: benches/pump.py at ff

- Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 benches/pump.py`
- Started: 2026-12-21T20:46Z (UTC); stand-alone corner header from benches/spicerun.py (corner ff); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date: cp with the steering and dump-follower changes
  of notes cpfix-01..03 (gates 8/20 um, 150 fF on ns, cascoded follower mirrors); bias and lf not changed by this run.
- Devices nominal (no mismatch sampling).
- Earlier runs of this bench (first-cut cp) are replaced by this one; their lock-like net current was 441.6 nA tt,
  284.0 nA ss, 677.1 nA ff (about 0.44 / 0.28 / 0.68 uA).

## Output: pump bench, corner ff (vdd 1.26 V, -40 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 0.92 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 80.5 | 80.4 | +0.09 |
| 0.351 | 83.8 | 83.7 | +0.17 |
| 0.453 | 86.6 | 86.5 | +0.16 |
| 0.554 | 89.1 | 89.0 | +0.15 |
| 0.655 | 91.5 | 91.3 | +0.16 |
| 0.757 | 93.9 | 93.7 | +0.19 |
| 0.858 | 96.2 | 95.9 | +0.26 |
| 0.959 | 98.5 | 97.9 | +0.60 |
| 1.010 | 99.8 | 98.9 | +0.92 |
span of (Iup+Idn)/2 over the window: 80.5 .. 99.3 uA

code 1 (nominal 150 uA): largest |mismatch| 0.98 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 160.4 | 160.3 | +0.08 |
| 0.351 | 166.9 | 166.7 | +0.16 |
| 0.453 | 172.4 | 172.1 | +0.14 |
| 0.554 | 177.1 | 176.9 | +0.12 |
| 0.655 | 181.7 | 181.5 | +0.14 |
| 0.757 | 186.8 | 186.4 | +0.19 |
| 0.858 | 191.7 | 191.2 | +0.27 |
| 0.959 | 196.6 | 195.4 | +0.62 |
| 1.010 | 199.3 | 197.4 | +0.98 |
span of (Iup+Idn)/2 over the window: 160.4 .. 198.3 uA

code 2 (nominal 225 uA): largest |mismatch| 1.05 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 239.8 | 239.7 | +0.07 |
| 0.351 | 249.4 | 249.1 | +0.15 |
| 0.453 | 257.3 | 257.0 | +0.13 |
| 0.554 | 264.0 | 263.7 | +0.10 |
| 0.655 | 270.7 | 270.4 | +0.11 |
| 0.757 | 278.6 | 278.1 | +0.19 |
| 0.858 | 286.6 | 285.8 | +0.28 |
| 0.959 | 294.3 | 292.4 | +0.65 |
| 1.010 | 298.6 | 295.4 | +1.05 |
span of (Iup+Idn)/2 over the window: 239.7 .. 297.0 uA

code 3 (nominal 300 uA): largest |mismatch| 1.14 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 318.7 | 318.5 | +0.06 |
| 0.351 | 331.4 | 330.9 | +0.14 |
| 0.453 | 341.6 | 341.2 | +0.12 |
| 0.554 | 350.0 | 349.7 | +0.07 |
| 0.655 | 358.5 | 358.2 | +0.07 |
| 0.757 | 369.3 | 368.6 | +0.19 |
| 0.858 | 380.7 | 379.6 | +0.30 |
| 0.959 | 391.6 | 388.9 | +0.68 |
| 1.010 | 397.6 | 393.1 | +1.14 |
span of (Iup+Idn)/2 over the window: 318.6 .. 395.4 uA

mismatch_max_pct = 1.139

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 4663.8 ohm
code 0: Icp = 90.82 uA, Icp*R1 = 0.4236 V
code 1: Icp = 180.42 uA, Icp*R1 = 0.8415 V
code 2: Icp = 268.81 uA, Icp*R1 = 1.2537 V
code 3: Icp = 356.06 uA, Icp*R1 = 1.6606 V
icp1_r1_v = 0.8415

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 0.39 mV
vforce_rout_ohm = 18.11
current for 10 mV: sink 226 uA, source 300 uA (sweep limit 300 uA)
vforce_i_min_ua = 226

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2770   (target 0.25)
vwin_high_v = 0.9810   (target vdd-0.25 = 1.010)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.438, cp 0.735
code 3, EN = 1, VCP = vdd/2: bias 0.438, cp 1.030
VFORCE = 1, code 1: bias 0.438, cp 0.700
p_bias_mw = 0.4377
p_cp_mw = 0.7346

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 59.01 uA (pin at 0.691 V); IREF_VCO = 97.17 uA (pin at 0.447 V)
VBN_CML = 0.6338 V: unit tail 2/0.5 um carries 102.6 uA at Vds 0.3 V, 110.7 uA at Vds 0.5 V; VMID = 0.6300 V
start-up from a 1 us supply ramp: IREF_CP 58.99 uA, IREF_VCO 97.17 uA, VBN_CML 0.6338 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 59.01 uA, IREF_VCO 97.17 uA, VBN_CML 0.6338 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift 1.757 mV/us -> net current about 127.02 nA (with C1 + C2 of the first cut, 72.3 pF)
vbp peak-to-peak over 1.3-1.5 us = 1.86 mV; dmp - VCP peak-to-peak = 11.30 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0022 mV/us -> 0.16 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 0.159
exit status 0
