# Planted slip in the pump against the spur bench

At pump code 1 the cp sources 150 uA through XMPS0 and XMPS1 and sinks the same through XMNS0 and XMNS1, two
sink legs of 24.9 um each. The patch tests/faults/cp-sink-leg-decimal.patch draws XMNS1 at 249 um, a slipped
decimal point. The replica servo sets the source side only, so the sink far outweighs the source, and the loop
can balance the pump only with UP on for about half a reference period.

## 1. Runs

The patch was applied to three copies of the work tree under build/spur_fault/, one a corner, holding the
benches and netlists committed with this record, and the spur bench was run in each:

    patch -p1 --batch --forward -i tests/faults/cp-sink-leg-decimal.patch
    BENCH_WORKERS=1 signoff sim signoff/baztailpll.toml spur --corner tt     # ss and ff in their copies

The runs were made on 2026-12-23, at tt from 04:39 to 04:44 UTC, at ss from 04:39 to 04:46 and at ff from 04:47
to 04:53. The tt and ss copies allowed three lock runs, where the committed bench allows four. The tt run used
two and the ss run all three, the last ending within the bench's 5 ps bound. signoff exited with status 1 at tt and ff, where the row is missed, and 0 at ss.

## 2. Result

The runs judged the spur at the quadrature outputs, where the row is missed at tt and ff and met at ss. The
locked row describes the spur at the VCO, 6.02 dB higher for the same ripple and gain, and the bench now judges
it there (`ref_spur_dbc`), where the planted runs give -31.87, -34.56 and -33.67 dBc and miss the row at all
three corners. The table compares the planted runs with the clean ones of doc/runs/spur_tt.md, spur_ss.md and
spur_ff.md.

| figure | tt clean | tt planted | ss clean | ss planted | ff clean | ff planted |
|---|---|---|---|---|---|---|
| FB delay in lock (ps) | -4.43 | +4004.97 | -15.53 | +5055.46 | -12.18 | +3041.19 |
| lock runs | 1 | 2 | 1 | 3 | 1 | 2 |
| net charge left, as FB delay (ps) | +2.28 | +0.82 | +0.80 | -3.34 | -0.87 | -0.97 |
| VCP ripple at 125 MHz (mV) | 0.223 | 70.63 | 0.192 | 70.48 | 0.250 | 60.40 |
| VTUNE ripple at 125 MHz (mV) | 0.039 | 12.69 | 0.029 | 10.89 | 0.047 | 11.28 |
| mean VTUNE against the landing (mV) | +0.5 | +6.8 | +0.5 | +15.1 | +0.4 | +4.1 |
| filter, at the outputs (dBc) | -88.03 | -37.89 | -91.95 | -40.58 | -87.27 | -39.69 |
| fallback, at the outputs (dBc) | -88.53 | -38.39 | -92.04 | -40.67 | -88.53 | -40.94 |
| spur at the outputs (now ref_spur_out_dbc) | -88.03 | -37.89 | -91.95 | -40.58 | -87.27 | -39.69 |
| spur at the VCO (now ref_spur_dbc) | -82.01 | -31.87 | -85.93 | -34.56 | -81.25 | -33.67 |
| core-seconds | 184 | 322 | 169 | 422 | 194 | 345 |

The planted runs cost 1089 core-seconds (18.2 core-minutes) over the three corners, most of it in the repeated
lock runs. The large ripple lifts the mean VTUNE by 4 to 15 mV above the landing point, so the planted VCO runs 3 to
8 MHz above the channel. The spur is still that of the ripple fitted in lock.

## 3. Reach of a slip

The row has 47 to 52 dB of margin at the three corners. Two other slips were run at tt with an earlier version of
the bench, which had a 5 ps step in its offset decks and made one lock run.

| slip | VTUNE ripple at 125 MHz | spur at the outputs |
|---|---|---|
| C2 wired to the zero node nz instead of VCP | 0.197 mV | -74.09 dBc |
| up-side dump switch XMTU2N with its drain on VCP instead of dmp | 2.54 mV | -51.86 dBc (the lock run ended 56 ps from zero net charge, and that bench refused it) |
| XMNS1 at 249 um (this fault) | 12.69 mV | -37.89 dBc |

A slip in the filter alone changes only the impedance that the pump's charge meets at 125 MHz, and moving C2 to
nz raised the ripple by 14 dB. A slip in the pump makes a charge that the other side must return in every cycle, and that side
carries its own code-1 current at most. The ripple therefore grows as that side stays on longer, and it is
largest when it is on for about half a period, as with this slip. By this reasoning the fault, caught at the VCO by 8.1, 5.4 and 6.3 dB at tt, ss and ff, is near the largest
spur that a slip of the pump can give at code 1.
