# vco-07: the Kvco spread over the landing range passes 20 % at ff

**Seen.** The tuning sweep at ff (doc/runs/vco_sweep_ff.md) gives a Kvco spread over the landing range of 21.2 % in
filter mode and 20.8 % in fallback, both in band 0, against the +-20 % that the loop budget takes (design review
R2). Every filter-mode band and fallback bands 0 to 4 pass 20 %, by 0.1 to 1.2 points. At tt and ss the worst bands
hold 19.0 % and 14.9 % (doc/runs/vco_sweep_tt.md, vco_sweep_ss.md).

**Cause.** At ff the varactors' C-V steps are sharpest and the landing range, f(VMID) +- (s/2 + q), is widest in
VTUNE. In band 0 it runs from 0.500 V to 0.727 V and takes in the slopes from 364 to 560 MHz/V. The spread is taken
over whole segments of the seven-point sweep, so the segment below 0.503 V counts although the range reaches only 3
mV into it.

**Fix, open.** Moving slice D's bias tap up or giving slice C a device more would flatten the slope below VMID.
Both change Kvco at every corner, which the loop filter is sized from, so the change waits for the model bench's bw
rows, which judge the loop bandwidth over the same range with the measured gain.
