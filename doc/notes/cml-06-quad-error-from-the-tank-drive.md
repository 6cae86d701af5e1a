# cml-06: quadrature error of 7.0 deg at ss once cmlbuf is driven like the tank

**Seen.** The quad bench drove cmlbuf a from 0.4 V a side through 100 ohm, about twice the tank's amplitude.
With the tank's own fundamental at the 3.875 GHz landing point (0.173 V a side at ss, through 87.7 ohm) and
mismatch on in cmlbuf and quadgen, 20 samples at ss give a worst quadrature error of 7.02 deg (limit 2) and duty
cycles of 48.81 to 52.66 % (limit 48 to 52). The same samples at twice that amplitude give 4.76 deg and 48.69 to
52.01 %, close to the former bench's 4.64 deg and 48.67 to 52.00 % (`doc/runs/quad_ss.md`). These are schematic
figures.

**Cause.** Every offset in the clock path moves the rising and falling clock crossings in opposite directions by
the offset over the clock's slope, and the master and slave latches take their edges from opposite crossings.
Halving the drive halves the slope at cmlbuf's input (about 7 mV/ps differential at ss) and lowers the clock at
quadgen from 0.30 to 0.21 V a side, so the same offsets cost more angle (spacing sigma 2.87 deg against 2.02 deg
at twice the amplitude). Runs with mismatch kept in one device group at a time (20 samples each, ss) split the
spread of the four spacings as follows.

| group | devices | spacing sigma (deg) | duty sigma (%) |
|---|---|---|---|
| cmlbuf a and quadgen | 62 | 2.87 | 0.78 |
| cmlbuf a | 12 | 2.11 | 0.08 |
| cmlbuf a switching pair (XM1, XM2) | 2 | 1.95 | 0.06 |
| cmlbuf a loads (XRL1, XRL2) | 2 | 0.44 | 0.05 |
| cmlbuf a tail, coupling and bias | 8 | 0.003 | 0.04 |
| quadgen | 50 | 2.39 | 0.84 |
| quadgen CML-to-CMOS buffers | 32 | 2.25 | 0.81 |
| buffers, first self-biased stages | 8 | 1.66 | 0.53 |
| buffers, second stages | 8 | 1.63 | 0.51 |
| buffers, output drivers | 8 | 0.85 | 0.16 |
| buffers, coupling and feedback | 8 | 0.05 | 0.02 |
| quadgen clock pairs | 4 | 0.73 | 0.05 |
| quadgen data and hold pairs | 8 | 0.45 | 0.19 |
| quadgen latch loads | 4 | 0.23 | 0.09 |
| quadgen latch tails | 2 | 0.04 | 0.03 |

Two groups set the error: cmlbuf a's switching pair and quadgen's four CML-to-CMOS buffers. The buffers also set
the duty spread. In a buffer the first and second stages weigh the same, because the second stage compares the
first stage's output, which rests at the first stage's own threshold, with its own threshold. A difference
between the two thresholds, over the slow slope of the first stage's output, moves the edge. With W, L and
mobility mismatch set to zero (`--vth-only`), threshold mismatch alone gives 1.75 deg of the pair's 1.95 deg and
1.95 deg of the buffers' 2.25 deg. The pair's share is therefore about three times the 0.63 deg that the design
review (R20) estimated from the clock's slope at cmlbuf's input.

**Fix.** Not made in this bench, which only had to measure truly. quadgen was resized and drawn afterwards
(doc/runs/quad_resize_ss.md). The resizing was to AC-couple quadgen's clock inputs (R20) so that cmlbuf's offset never reaches the
clock pairs, and give the first and second stages of each buffer a larger gate area, or a converter whose
threshold does not depend on two devices' match. The rows should stay at 20 samples from the tank's drive. The
rows stay on the pending list with 7.02 deg and 52.66 % as their best figures.
