# Run: benches/pump.py at ss

- Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 benches/pump.py`
- Started: 2026-12-21T18:57Z (UTC); stand-alone corner header from benches/spicerun.py (corner ss); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: pump bench, corner ss (vdd 1.14 V, 105 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 0.99 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 59.1 | 59.0 | +0.15 |
| 0.348 | 61.2 | 61.2 | +0.15 |
| 0.447 | 62.9 | 62.8 | +0.15 |
| 0.545 | 64.2 | 64.1 | +0.14 |
| 0.644 | 65.7 | 65.5 | +0.17 |
| 0.742 | 67.3 | 67.1 | +0.23 |
| 0.841 | 68.8 | 68.4 | +0.50 |
| 0.890 | 69.7 | 69.0 | +0.99 |
span of (Iup+Idn)/2 over the window: 59.0 .. 69.4 uA

code 1 (nominal 150 uA): largest |mismatch| 1.13 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 117.5 | 117.3 | +0.15 |
| 0.348 | 121.9 | 121.7 | +0.15 |
| 0.447 | 124.9 | 124.8 | +0.14 |
| 0.545 | 127.3 | 127.1 | +0.12 |
| 0.644 | 129.8 | 129.6 | +0.17 |
| 0.742 | 133.6 | 133.2 | +0.26 |
| 0.841 | 136.9 | 136.2 | +0.54 |
| 0.890 | 139.0 | 137.5 | +1.13 |
span of (Iup+Idn)/2 over the window: 117.4 .. 138.2 uA

code 2 (nominal 225 uA): largest |mismatch| 1.30 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 175.4 | 175.2 | +0.17 |
| 0.348 | 182.1 | 181.8 | +0.15 |
| 0.447 | 186.5 | 186.2 | +0.15 |
| 0.545 | 189.6 | 189.4 | +0.11 |
| 0.644 | 193.0 | 192.7 | +0.16 |
| 0.742 | 199.0 | 198.4 | +0.30 |
| 0.841 | 204.7 | 203.5 | +0.60 |
| 0.890 | 208.2 | 205.5 | +1.30 |
span of (Iup+Idn)/2 over the window: 175.3 .. 206.9 uA

code 3 (nominal 300 uA): largest |mismatch| 1.52 % at VCP = 0.890 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 232.9 | 232.4 | +0.18 |
| 0.348 | 241.9 | 241.6 | +0.15 |
| 0.447 | 247.5 | 247.2 | +0.15 |
| 0.545 | 251.3 | 251.0 | +0.10 |
| 0.644 | 255.3 | 254.9 | +0.15 |
| 0.742 | 263.4 | 262.5 | +0.34 |
| 0.841 | 272.1 | 270.3 | +0.66 |
| 0.890 | 277.4 | 273.2 | +1.52 |
span of (Iup+Idn)/2 over the window: 232.6 .. 275.3 uA

mismatch_max_pct = 1.523

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 9967.9 ohm
code 0: Icp = 64.51 uA, Icp*R1 = 0.6431 V
code 1: Icp = 127.74 uA, Icp*R1 = 1.2733 V
code 2: Icp = 190.18 uA, Icp*R1 = 1.8957 V
code 3: Icp = 251.99 uA, Icp*R1 = 2.5118 V
icp1_r1_v = 1.2733

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 1.55 mV
vforce_rout_ohm = 48.83
current for 10 mV: sink 138 uA, source 256 uA (sweep limit 300 uA)
vforce_i_min_ua = 138

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2510   (target 0.25)
vwin_high_v = 0.8870   (target vdd-0.25 = 0.890)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.401, cp 0.473
code 3, EN = 1, VCP = vdd/2: bias 0.401, cp 0.662
VFORCE = 1, code 1: bias 0.401, cp 0.445
p_bias_mw = 0.4009
p_cp_mw = 0.4727

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 42.50 uA (pin at 0.702 V); IREF_VCO = 110.40 uA (pin at 0.570 V)
VBN_CML = 0.8250 V: unit tail 2/0.5 um carries 99.6 uA at Vds 0.3 V, 115.8 uA at Vds 0.5 V; VMID = 0.5700 V
start-up from a 1 us supply ramp: IREF_CP 42.50 uA, IREF_VCO 110.40 uA, VBN_CML 0.8250 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 42.50 uA, IREF_VCO 110.40 uA, VBN_CML 0.8250 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift 3.928 mV/us -> net current about 283.97 nA (with C1 + C2 of the first cut, 72.3 pF)
vbp peak-to-peak over 1.3-1.5 us = 0.58 mV; dmp - VCP peak-to-peak = 11.68 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0125 mV/us -> 0.90 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 0.904

exit status 0

## Design review R2 across the three corners (code 1, VCP = vdd/2; pump_tt.md, pump_ss.md, pump_ff.md)
Icp*R1 = 1.3517 V tt, 1.2733 V ss (-5.8 %), 1.4444 V ff (+6.9 %), with R1 = 8931 / 9968 / 7975 ohm and
Icp = 151.35 / 127.74 / 181.11 uA: the rppd corner cancels (R1 -10 % .. +12 %, Icp the inverse); what remains is
vdd (-5 % / +5 %, since V = vdd/2) plus -0.8 % / +1.9 % from the mirrors' drain-voltage and temperature
dependence.
