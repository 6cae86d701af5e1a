# pump-04: VWIN thresholds 15 mV and 40 mV off

**Seen** (benches/pump.py, tt, first version): VWIN thresholds 0.265 V and 0.909 V against 0.25 V and 0.95 V,
while the rhigh divider's taps measured 0.2506 V and 0.9494 V.

**Cause**: each comparator was a single 5-transistor stage feeding an inverter; the inverter trips far from the
stage's balanced output voltage, and the stage's gain (L = 0.5-1 um in weak inversion) is only tens.

**Fix**: L = 2 um mirror loads and a second stage built as a copy of the load diode at twice its current, so the
second stage switches where the pair balances. Thresholds then 0.251 V / 0.949 V at tt, but 0.237 / 0.901 V at
ss and 0.263 / 0.997 V at ff: without an absolute reference they follow the divider's ratio of vdd, so at ss VWIN
stayed 0 for VCP between 0.237 and 0.25 V and between 0.89 and 0.901 V.

**Second fix**: divider ratios 0.22 vdd and 0.78 vdd (11:28:11), which keep both thresholds inside
0.25 V .. vdd-0.25 V for every vdd from 1.14 to 1.26 V: VWIN is 1 whenever VCP is outside the window, and flags
12-26 mV early at tt and ff (figures in doc/runs/pump_<corner>.md).
