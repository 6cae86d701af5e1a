# Run: benches/pump.py at ff

- Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 benches/pump.py`
- Started: 2026-12-21T18:59Z (UTC); stand-alone corner header from benches/spicerun.py (corner ff); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: pump bench, corner ff (vdd 1.26 V, -40 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 0.91 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 80.6 | 80.5 | +0.10 |
| 0.351 | 83.9 | 83.8 | +0.19 |
| 0.453 | 86.8 | 86.6 | +0.18 |
| 0.554 | 89.3 | 89.1 | +0.17 |
| 0.655 | 91.6 | 91.5 | +0.17 |
| 0.757 | 94.0 | 93.8 | +0.19 |
| 0.858 | 96.2 | 96.0 | +0.25 |
| 0.959 | 98.5 | 98.0 | +0.60 |
| 1.010 | 99.8 | 98.9 | +0.91 |
span of (Iup+Idn)/2 over the window: 80.6 .. 99.4 uA

code 1 (nominal 150 uA): largest |mismatch| 0.96 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 160.8 | 160.7 | +0.10 |
| 0.351 | 167.4 | 167.1 | +0.19 |
| 0.453 | 173.0 | 172.6 | +0.18 |
| 0.554 | 177.8 | 177.5 | +0.17 |
| 0.655 | 182.4 | 182.1 | +0.18 |
| 0.757 | 187.2 | 186.8 | +0.19 |
| 0.858 | 191.9 | 191.4 | +0.26 |
| 0.959 | 196.8 | 195.6 | +0.61 |
| 1.010 | 199.4 | 197.5 | +0.96 |
span of (Iup+Idn)/2 over the window: 160.8 .. 198.4 uA

code 2 (nominal 225 uA): largest |mismatch| 1.02 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 240.7 | 240.5 | +0.10 |
| 0.351 | 250.5 | 250.0 | +0.19 |
| 0.453 | 258.6 | 258.2 | +0.18 |
| 0.554 | 265.6 | 265.2 | +0.17 |
| 0.655 | 272.3 | 271.8 | +0.17 |
| 0.757 | 279.5 | 279.0 | +0.20 |
| 0.858 | 287.1 | 286.3 | +0.27 |
| 0.959 | 294.6 | 292.8 | +0.64 |
| 1.010 | 298.8 | 295.7 | +1.02 |
span of (Iup+Idn)/2 over the window: 240.6 .. 297.3 uA

code 3 (nominal 300 uA): largest |mismatch| 1.09 % at VCP = 1.010 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 320.2 | 319.9 | +0.10 |
| 0.351 | 333.1 | 332.5 | +0.19 |
| 0.453 | 343.8 | 343.2 | +0.18 |
| 0.554 | 352.8 | 352.2 | +0.17 |
| 0.655 | 361.3 | 360.7 | +0.17 |
| 0.757 | 371.1 | 370.3 | +0.21 |
| 0.858 | 381.6 | 380.6 | +0.28 |
| 0.959 | 392.2 | 389.6 | +0.66 |
| 1.010 | 398.0 | 393.7 | +1.09 |
span of (Iup+Idn)/2 over the window: 320.1 .. 395.8 uA

mismatch_max_pct = 1.085

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 7975.2 ohm
code 0: Icp = 90.99 uA, Icp*R1 = 0.7256 V
code 1: Icp = 181.11 uA, Icp*R1 = 1.4444 V
code 2: Icp = 270.39 uA, Icp*R1 = 2.1564 V
code 3: Icp = 358.85 uA, Icp*R1 = 2.8619 V
icp1_r1_v = 1.4444

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 0.37 mV
vforce_rout_ohm = 18.11
current for 10 mV: sink 226 uA, source 300 uA (sweep limit 300 uA)
vforce_i_min_ua = 226

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2770   (target 0.25)
vwin_high_v = 0.9810   (target vdd-0.25 = 1.010)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.438, cp 0.740
code 3, EN = 1, VCP = vdd/2: bias 0.438, cp 1.038
VFORCE = 1, code 1: bias 0.438, cp 0.694
p_bias_mw = 0.4377
p_cp_mw = 0.7398

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 59.01 uA (pin at 0.691 V); IREF_VCO = 97.17 uA (pin at 0.447 V)
VBN_CML = 0.6338 V: unit tail 2/0.5 um carries 102.6 uA at Vds 0.3 V, 110.7 uA at Vds 0.5 V; VMID = 0.6300 V
start-up from a 1 us supply ramp: IREF_CP 58.99 uA, IREF_VCO 97.17 uA, VBN_CML 0.6338 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 59.01 uA, IREF_VCO 97.17 uA, VBN_CML 0.6338 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift 9.366 mV/us -> net current about 677.14 nA (with C1 + C2 of the first cut, 72.3 pF)
vbp peak-to-peak over 1.3-1.5 us = 5.74 mV; dmp - VCP peak-to-peak = 19.78 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0697 mV/us -> 5.04 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 5.039

exit status 0

## Design review R2 across the three corners (code 1, VCP = vdd/2; pump_tt.md, pump_ss.md, pump_ff.md)
Icp*R1 = 1.3517 V tt, 1.2733 V ss (-5.8 %), 1.4444 V ff (+6.9 %), with R1 = 8931 / 9968 / 7975 ohm and
Icp = 151.35 / 127.74 / 181.11 uA: the rppd corner cancels (R1 -10 % .. +12 %, Icp the inverse); what remains is
vdd (-5 % / +5 %, since V = vdd/2) plus -0.8 % / +1.9 % from the mirrors' drain-voltage and temperature
dependence.
