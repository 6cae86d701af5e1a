# bias-04: quadgen gives no output edges at ff_hot_low

**Seen.** The quad bench at ff_hot_low (ff devices, bcs passives, 1.14 V, 105 C), driven like the tank at
0.1930 V a side through 84.8 ohm, stops with "output ip has 0 rising / 0 falling edges after 23.23 ns". This
happens with the bench's unit tail at 100 uA and with the bias block's VBN_CML alike. All four outputs rest
between 0.548 and 0.557 V while the clock at quadgen swings from 0.58 to 0.92 V. With 20 mismatch samples the
first sample gives 4 rising and 3 falling edges instead of about 20 (schematic, `doc/runs/crossings_quad.md`
section 9). The earlier converters divided at ff_hot_low (section 3 there).

**Cause.** Not yet traced in a recorded run. Outputs resting at the self-biased inverters' trip point are what
the converters give when the master-slave divider stays at its balanced point, as it did for nine periods at ss
in note cml-05. A divider that also stays there with mismatch, which unbalances it, points to a latch with too
little regenerative gain at 105 C with bcs loads, not to the noise-free start. The bias block does not cause it.

**Fix.** Not made. The divide-by-two's latch and preamplifier operating point at ff_hot_low must be found from
the bench's deck (latch outputs mp, mn, sp, sn and the preamplifier outputs), and quadgen resized so that it
divides there. The quad bench should then run at all four crossings with the bias block's VBN_CML.
