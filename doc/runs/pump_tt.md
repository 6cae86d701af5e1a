# Run: benches/pump.py at tt

- Command (from the project root): `CORNER=tt BENCH_WORKERS=2 python3 benches/pump.py`
- Started: 2026-12-21T18:55Z (UTC); stand-alone corner header from benches/spicerun.py (corner tt); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: pump bench, corner tt (vdd 1.2 V, 25 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 0.94 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 68.7 | 68.7 | +0.10 |
| 0.350 | 71.3 | 71.2 | +0.16 |
| 0.450 | 73.5 | 73.4 | +0.16 |
| 0.550 | 75.3 | 75.2 | +0.15 |
| 0.650 | 77.1 | 77.0 | +0.16 |
| 0.750 | 79.0 | 78.9 | +0.20 |
| 0.850 | 80.9 | 80.6 | +0.35 |
| 0.950 | 82.9 | 82.1 | +0.94 |
span of (Iup+Idn)/2 over the window: 68.7 .. 82.5 uA

code 1 (nominal 150 uA): largest |mismatch| 1.02 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 137.1 | 137.0 | +0.10 |
| 0.350 | 142.2 | 142.0 | +0.16 |
| 0.450 | 146.4 | 146.1 | +0.15 |
| 0.550 | 149.8 | 149.6 | +0.14 |
| 0.650 | 153.2 | 153.0 | +0.16 |
| 0.750 | 157.3 | 157.0 | +0.21 |
| 0.850 | 161.3 | 160.7 | +0.37 |
| 0.950 | 165.6 | 163.9 | +1.02 |
span of (Iup+Idn)/2 over the window: 137.0 .. 164.8 uA

code 2 (nominal 225 uA): largest |mismatch| 1.13 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 205.1 | 204.9 | +0.10 |
| 0.350 | 212.7 | 212.4 | +0.16 |
| 0.450 | 218.8 | 218.4 | +0.15 |
| 0.550 | 223.6 | 223.3 | +0.14 |
| 0.650 | 228.3 | 227.9 | +0.16 |
| 0.750 | 234.7 | 234.2 | +0.23 |
| 0.850 | 241.2 | 240.3 | +0.39 |
| 0.950 | 248.2 | 245.4 | +1.13 |
span of (Iup+Idn)/2 over the window: 205.0 .. 246.8 uA

code 3 (nominal 300 uA): largest |mismatch| 1.25 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 272.8 | 272.5 | +0.10 |
| 0.350 | 282.8 | 282.4 | +0.16 |
| 0.450 | 290.7 | 290.2 | +0.15 |
| 0.550 | 296.7 | 296.3 | +0.13 |
| 0.650 | 302.4 | 302.0 | +0.15 |
| 0.750 | 311.1 | 310.3 | +0.25 |
| 0.850 | 320.7 | 319.4 | +0.41 |
| 0.950 | 330.6 | 326.5 | +1.25 |
span of (Iup+Idn)/2 over the window: 272.7 .. 328.5 uA

mismatch_max_pct = 1.254

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 8930.8 ohm
code 0: Icp = 76.18 uA, Icp*R1 = 0.6803 V
code 1: Icp = 151.35 uA, Icp*R1 = 1.3517 V
code 2: Icp = 225.66 uA, Icp*R1 = 2.0153 V
code 3: Icp = 299.21 uA, Icp*R1 = 2.6722 V
icp1_r1_v = 1.3517

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 0.74 mV
vforce_rout_ohm = 29.05
current for 10 mV: sink 184 uA, source 300 uA (sweep limit 300 uA)
vforce_i_min_ua = 184

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2650   (target 0.25)
vwin_high_v = 0.9350   (target vdd-0.25 = 0.950)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.410, cp 0.588
code 3, EN = 1, VCP = vdd/2: bias 0.410, cp 0.824
VFORCE = 1, code 1: bias 0.410, cp 0.553
p_bias_mw = 0.4100
p_cp_mw = 0.5878

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 49.98 uA (pin at 0.707 V); IREF_VCO = 100.89 uA (pin at 0.499 V)
VBN_CML = 0.7139 V: unit tail 2/0.5 um carries 101.7 uA at Vds 0.3 V, 112.0 uA at Vds 0.5 V; VMID = 0.6000 V
start-up from a 1 us supply ramp: IREF_CP 49.98 uA, IREF_VCO 100.89 uA, VBN_CML 0.7139 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 49.98 uA, IREF_VCO 100.89 uA, VBN_CML 0.7139 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift 6.107 mV/us -> net current about 441.57 nA (with C1 + C2 of the first cut, 72.3 pF)
vbp peak-to-peak over 1.3-1.5 us = 0.59 mV; dmp - VCP peak-to-peak = 13.31 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0011 mV/us -> 0.08 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 0.080

exit status 0

## Design review R2 across the three corners (code 1, VCP = vdd/2; pump_tt.md, pump_ss.md, pump_ff.md)
Icp*R1 = 1.3517 V tt, 1.2733 V ss (-5.8 %), 1.4444 V ff (+6.9 %), with R1 = 8931 / 9968 / 7975 ohm and
Icp = 151.35 / 127.74 / 181.11 uA: the rppd corner cancels (R1 -10 % .. +12 %, Icp the inverse); what remains is
vdd (-5 % / +5 %, since V = vdd/2) plus -0.8 % / +1.9 % from the mirrors' drain-voltage and temperature
dependence.
