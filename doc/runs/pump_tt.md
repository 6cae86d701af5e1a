# Run: benches/pump.py at tt

The bench runs bias, cp and lf on transistors with UP and DN levels from the bench. Netlists are `spice/*.sp` as of commit a6aa424 (cp with the make-before-break steering
drive of note cpfix-04), schematic, devices nominal. The corner header is the stand-alone one of
`benches/spicerun.py` (tt, 1.2 V, 25 C).

    CORNER=tt BENCH_WORKERS=2 python3 benches/pump.py     # started 2026-12-22T07:44Z, exit status 0

The run took 378 s of wall time and 751 core-seconds. The lock-like net current moved from +70 nA to -100 nA because the trim lengthens the down pulse. It is not a row, and the static offset is measured by benches/cp_offset.py.

## Output

```
# pump bench, corner tt (vdd 1.2 V, 25 C)

## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %

code 0 (nominal 75 uA): largest |mismatch| 0.95 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 68.6 | 68.6 | +0.08 |
| 0.350 | 71.2 | 71.1 | +0.14 |
| 0.450 | 73.3 | 73.2 | +0.13 |
| 0.550 | 75.1 | 75.1 | +0.11 |
| 0.650 | 77.0 | 76.9 | +0.14 |
| 0.750 | 79.0 | 78.8 | +0.20 |
| 0.850 | 80.8 | 80.6 | +0.36 |
| 0.950 | 82.9 | 82.1 | +0.95 |
span of (Iup+Idn)/2 over the window: 68.6 .. 82.5 uA

code 1 (nominal 150 uA): largest |mismatch| 1.06 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 136.7 | 136.6 | +0.07 |
| 0.350 | 141.8 | 141.6 | +0.13 |
| 0.450 | 145.8 | 145.6 | +0.11 |
| 0.550 | 149.0 | 148.9 | +0.06 |
| 0.650 | 152.4 | 152.3 | +0.09 |
| 0.750 | 157.0 | 156.6 | +0.22 |
| 0.850 | 161.1 | 160.5 | +0.38 |
| 0.950 | 165.5 | 163.8 | +1.06 |
span of (Iup+Idn)/2 over the window: 136.7 .. 164.7 uA

code 2 (nominal 225 uA): largest |mismatch| 1.19 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 204.3 | 204.2 | +0.06 |
| 0.350 | 211.8 | 211.5 | +0.11 |
| 0.450 | 217.5 | 217.3 | +0.10 |
| 0.550 | 221.9 | 221.8 | +0.02 |
| 0.650 | 226.5 | 226.4 | +0.04 |
| 0.750 | 233.8 | 233.2 | +0.24 |
| 0.850 | 240.8 | 239.8 | +0.40 |
| 0.950 | 248.0 | 245.1 | +1.19 |
span of (Iup+Idn)/2 over the window: 204.2 .. 246.5 uA

code 3 (nominal 300 uA): largest |mismatch| 1.36 % at VCP = 0.950 V
| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |
|---|---|---|---|
| 0.250 | 271.3 | 271.1 | +0.05 |
| 0.350 | 281.2 | 280.9 | +0.10 |
| 0.450 | 288.6 | 288.3 | +0.11 |
| 0.550 | 293.8 | 293.9 | -0.01 |
| 0.650 | 299.5 | 299.5 | -0.00 |
| 0.750 | 309.2 | 308.5 | +0.24 |
| 0.850 | 319.8 | 318.4 | +0.44 |
| 0.950 | 330.4 | 325.9 | +1.36 |
span of (Iup+Idn)/2 over the window: 271.2 .. 328.1 uA

mismatch_max_pct = 1.362

## Icp*R1 at VCP = vdd/2
R1 (lf's XR1 at this corner) = 4295.0 ohm
code 0: Icp = 75.98 uA, Icp*R1 = 0.3263 V
code 1: Icp = 150.55 uA, Icp*R1 = 0.6466 V
code 2: Icp = 223.95 uA, Icp*R1 = 0.9619 V
code 3: Icp = 296.40 uA, Icp*R1 = 1.2730 V
icp1_r1_v = 0.6466

## VFORCE = 1 (EN = 0), Thevenin at VCP
VCP - VMID at no load = 0.89 mV
vforce_rout_ohm = 28.99
current for 10 mV: sink 184 uA, source 300 uA (sweep limit 300 uA)
vforce_i_min_ua = 184

## VWIN thresholds (VCP swept up)
vwin_low_v = 0.2650   (target 0.25)
vwin_high_v = 0.9350   (target vdd-0.25 = 0.950)

## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode
code 1, EN = 1, VCP = vdd/2: bias 0.410, cp 0.584
code 3, EN = 1, VCP = vdd/2: bias 0.410, cp 0.818
VFORCE = 1, code 1: bias 0.410, cp 0.557
p_bias_mw = 0.4100
p_cp_mw = 0.5843

## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)
IREF_CP = 49.98 uA (pin at 0.707 V); IREF_VCO = 100.89 uA (pin at 0.499 V)
VBN_CML = 0.7139 V: unit tail 2/0.5 um carries 101.7 uA at Vds 0.3 V, 112.0 uA at Vds 0.5 V; VMID = 0.6000 V
start-up from a 1 us supply ramp: IREF_CP 49.98 uA, IREF_VCO 100.89 uA, VBN_CML 0.7139 V 20 us after: started
start-up from a 50 us supply ramp: IREF_CP 49.98 uA, IREF_VCO 100.89 uA, VBN_CML 0.7139 V 20 us after: started

## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)
VCP drift -0.838 mV/us -> net current about -100.28 nA (with C1 + C2 of spice/lf.sp, 119.6 pF at typ)
vbp peak-to-peak over 1.3-1.5 us = 0.19 mV; dmp - VCP peak-to-peak = 5.23 mV

## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)
VCP drift 0.0047 mV/us -> 0.56 nA into VCP (a 3 ns UP would give 56 uA average if it reached VCP)
en0_leak_na = 0.562
```
