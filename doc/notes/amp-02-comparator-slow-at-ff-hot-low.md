# amp-02: AMP_HI settled too late in a trial at ff_hot_low

**Seen.** In the first cut (commit 62ab41a) the calibration run at ff_hot_low
(`CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/vco.py --run ampcal`, schematic) stopped with "flag crossed
vdd/2 1 time(s) in the trial's last 10 ns". In four of its seven trials AMP_HI rose between 25 and 38 ns into a
40 ns trial, with the peak detector 7 to 19 mV above the reference, although the envelope had settled within
10 ns.

**Cause.** The comparator ran its first stage on 2 uA and its second stage on 4 uA, and the second stage's
input PMOS (2 um by 1 um) loaded the first stage's output. At a few mV of overdrive the first stage moves that
node by tens of nA, so the decision took tens of ns, longest at ff_hot_low.

**Fix.** Both stages now run on 8 uA, the load mirror and the second-stage PMOS are 0.5 um long, and a trial
of the bench lasts 50 ns, with AMP_HI held over its last 10 ns. The Schmitt inverter behind the second stage
stays, so that a slow decision still gives a clean edge. The logic's settle time per trial is set by the VCO's own reference filter, not by the
comparator (`doc/runs/ampcal.md`).
