# Run: spur bench at ss

The reference spur is estimated on transistors. The bias, pfd, cp and lf run in lock with the VCO, the coil and
both cmlbufs on VTUNE, REF and FB come from shaped bench edges, and FB is placed where the pump's net charge per
reference cycle is zero. The VCO gain is measured in the same bench, from two short runs of the VCO alone on the
band that the band search would choose for the 3.875 GHz channel (N = 31), in each tail mode. The spur is
narrowband FM of the VTUNE ripple at 125 MHz with that gain, and the row judges it at the VCO, as the locked
row describes it. The bench also prints the spur at the quadrature outputs, 6 dB lower for the divide-by-two. Every block is a schematic of commit a1ee97e, and the bench is `benches/spur.py` as
committed with this record. The corner is 1.14 V, 105 C, resistors and capacitors wcs.

    BENCH_WORKERS=1 signoff sim signoff/baztailpll.toml spur --corner ss --out build/signoff/spur_ss

It ran on 2026-12-23 from 04:50 to 04:53 UTC and exited with status 0, on a machine shared with other runs.

## 1. Row

The row is met with 45.9 dB of margin.

| row | limit | figure | mode |
|---|---|---|---|
| ref_spur | at most -40 dBc | -85.93 dBc | filter |

## 2. Gain and spur per mode

The lock run takes the mode with the larger Kvco. The fallback has the same pump and filter, so its spur is the
same ripple with its own Kvco, and it is not run in lock.

| figure | filter | fallback |
|---|---|---|
| Kvco at the landing (MHz/V) | 429.39 | 425.13 |
| landing VTUNE (V) | 0.5570 | 0.5601 |
| spur at the VCO (dBc), judged | -85.93 | -86.02 |
| spur at the outputs (dBc) | -91.95 | -92.04 |

Both modes land in band 1.

## 3. Lock run

The pump's zero-charge FB delay was found without the VCO, by mean current at two FB delays either side of
zero. The lock run then held the VCO on VTUNE for seven reference cycles, and the ripple is fitted over
two windows of two cycles each.

| figure | value |
|---|---|
| FB delay for zero net charge | -15.53 ps |
| pump current from the delay slope | 112.13 uA |
| net charge left in lock, as FB delay | +0.80 ps |
| VCO current drawn from VTUNE | 20.6 nA |
| VCO frequency in lock | 3.87507 GHz |
| mean VTUNE | 0.5575 V |
| VTUNE ripple at 1, 2 and 3 x 125 MHz | 29.41, 14.06, 8.41 uV |
| VCP ripple at 125 MHz | 192.42 uV |
| spur spread between the two windows | 0.01 dB |
| spur at the VCO | -85.93 dBc |

## 4. Cost

The table gives the runs of the bench and their core-seconds.

| part | runs | simulated | core-seconds |
|---|---|---|---|
| vco | 6 | 72 ns | 53 |
| offset | 2 | 66 ns | 16 |
| lock | 1 | 57 ns | 99 |
| whole bench | | | 168.6 (2.81 core-minutes) |

The wall time was 169 s with one worker.

## 5. Misses

The row is met. The bench takes 2.81 core-minutes against a plan of 2 a corner, because the lock run
alone, 57 ns of the VCO, coil and buffers at 50 steps a VCO cycle, takes over half of it. The row is judged at the VCO, as the locked row
describes it. The fallback is not simulated in lock (section 2).

## 6. Judged at the VCO

The bench first judged the row at the quadrature outputs (-91.95 dBc here). The locked row describes the spur
at the VCO, so `ref_spur_dbc` is now the spur at the VCO and `ref_spur_out_dbc` the one at the outputs. The
ripple and the gains are those of the run above, and `signoff sim signoff/baztailpll.toml spur --corner tt`
at 05:10 UTC on the changed bench printed the same tt figures (ref_spur_dbc -82.006, ref_spur_out_dbc -88.027).
