# cross-01: at ff_hot_low the fallback amplitude passes the pair's Vth

**Seen.** The vco bench at ff_hot_low (ff devices, bcs passives, 1.14 V, 105 C) reads a largest differential
amplitude of 0.446 V in fallback, in band 7 at the top of the window, against a pair Vth of 0.416 V at its rest
point. Bands 3 to 7 pass Vth in fallback (0.421 to 0.446 V), and bands 0 to 2 hold it. Filter mode holds it at
0.400 V. The six VCO rows and every start from rest pass (`doc/runs/crossings_vco.md`).

**Cause.** It is the effect of `doc/notes/vco-06-fallback-amplitude-at-ff.md` at a hotter corner. The band code
adds 75 uA of tail a step, so the fallback amplitude grows from 0.404 V in band 0 to 0.446 V in band 7, while the
tail capacitor keeps filter mode within 0.388 to 0.400 V. The amplitude at ff_hot_low is 12 % below that at ff
(0.507 V), but the pair's Vth at 105 C is 58 mV lower than at -40 C, so the miss is the same 7 %. With the bias
block's own current in place of the bench's 100 uA the miss grows to 53 %
(`doc/notes/cross-02-bias-current-at-crossings.md`).

**Mend, proposed.** The trim that vco-06 proposes also covers this case. In fallback the tail step per band code
should fall from 75 uA to about 40 uA, so that band 7 carries about 2.48 mA instead of 2.73 mA. The effect was
checked by running band 7 in fallback with the whole tail at 91 % (IREF 91 uA, which gives band 7 the same
2.48 mA), at the top of the window and 0.1 V below it, with this command at ff_hot_low and at ff.

    CORNER=<corner> BENCH_WORKERS=1 SIGNOFF_DIR=build/cross/trim_<corner> python3 -c "
    import sys; sys.path.insert(0, 'benches'); import vco
    vco.IREF_A = 91.0e-6
    vdd = vco.sr.corner()['vdd']; lo, hi = vco.window(vdd)
    figs, _, _, _ = vco.run_points([(7, 0, hi, 'preset'), (7, 0, hi - 0.1, 'preset')], vco.sr.run_dir('trim'))
    for k, r in figs.items(): print(k, 'amp_v = %.4f' % r['amp'], 'f_ghz = %.5f' % (r['f'] / 1e9))
    "

The table gives the largest differential amplitude at the top of the window (schematic).

| corner | tail 2.73 mA (bench) | tail 2.48 mA | pair Vth |
|---|---|---|---|
| ff_hot_low | 0.446 V | 0.407 V | 0.416 V |
| ff         | 0.507 V | 0.464 V | 0.474 V |

Both corners then hold 2A <= Vth by about 2 %. The trim sets the tail at a fixed 100 uA of IREF, so it holds
in the product only once the bias current of cross-02 is settled, and the two must be decided together.
