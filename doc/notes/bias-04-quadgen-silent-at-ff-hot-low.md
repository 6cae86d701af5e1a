# bias-04: quadgen gives no output edges at ff_hot_low

**Seen.** The quad bench at ff_hot_low (ff devices, bcs passives, 1.14 V, 105 C), driven like the tank at
0.1930 V a side through 84.8 ohm, stops with "output ip has 0 rising / 0 falling edges after 23.23 ns". This
happens with the bench's unit tail at 100 uA and with the bias block's VBN_CML alike. All four outputs rest
between 0.548 and 0.557 V while the clock at quadgen swings from 0.58 to 0.92 V. With 20 mismatch samples the
first sample gives 4 rising and 3 falling edges instead of about 20 (schematic, `doc/runs/crossings_quad.md`
section 9). The earlier converters divided at ff_hot_low (section 3 there).

**Cause.** The two latches never leave their balanced state, because at ff_hot_low the clock pairs do not switch
the tail fully and the hold pairs have too little gain to make up for it. The probe run of the quad bench prints
the master latch's devices at the operating point (clock pairs balanced) and their range over the measured window.
It was run at the three corners with the held drop of 0.42 x vdd (`spice/bias.sp` of 7dc20e1, tree at 3449e63
and 72a5f03), on the schematic.

    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1930 84.8 --probe
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1930 84.8 --probe --scale 1.3
    CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --probe
    CORNER=tt BENCH_WORKERS=1 python3 benches/quad.py --probe

The following table compares the corners. The off clock device's share is its least current over the window
against the tail current, and gm x R_L is the cross pair's gm at the balanced operating point times the load.

| figure | tt | ss | ff_hot_low | ff_hot_low, drive x 1.3 |
|---|---|---|---|---|
| latch differential, peak to peak (V)           | 1.026 | 0.751 | 0.000 | 0.000 |
| latch load R_L (ohm)                            | 460.3 | 508.7 | 421.2 | 421.2 |
| cross pair gm x R_L                             | 1.455 | 1.168 | 1.221 | 1.221 |
| latch tail current (mA), Vds (V)                | 1.213, 0.188 | 0.867, 0.171 | 1.226, 0.227 | 1.226, 0.227 |
| clock pair Vgs, Vth at balance (V)              | 0.684, 0.466 | 0.657, 0.480 | 0.601, 0.382 | 0.601, 0.382 |
| clock pair Vds over the window (V)              | 0.096 to 0.319 | 0.107 to 0.298 | 0.084 to 0.236 | 0.079 to 0.254 |
| clock at the clock pair's gate (V)              | 0.691 to 1.054 | 0.670 to 0.979 | 0.679 to 0.979 | 0.653 to 1.009 |
| off clock device, least current (uA)            | 36 | 44 | 182 | 131 |
| off clock device's share of the tail (%)        | 2.9 | 5.1 | 14.8 | 10.7 |

At ff_hot_low mp and mn stay within 0.1 mV of each other over the window while their common mode follows the clock
(0.869 to 0.901 V). The clock pair's threshold is about 0.1 V lower than at tt and ss, so at the clock's low
point the off device still has 75 mV of gate drive and keeps 15 % of the tail. The latch in hold therefore keeps a
part of its tracking pair on, and the latch in track a part of its hold pair, and with gm x R_L of 1.22 the
loop of the two latches has less than unit gain around the balanced state. ss has even less gm x R_L but
switches its tail almost fully, and tt has both. The tail itself sits at 0.23 V, where its gds exceeds its gm,
but it still gives 1.23 mA. The bias block is not the cause. With vdd/3 held (tree at 9b391d1, unit tail
99.9 uA) the bench divided once the drive was raised by 1.3 (quad_err 0.017 deg, duty 49.77 %, 11.94 mW), but with
0.42 x vdd held the same drive does not start it.

    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --bias-vbn --drive 0.1930 84.8 --scale 1.3

**Fix.** Not made in the product, because quadgen is drawn and the fix needs a redraw of its four latch loads.
Latch loads 5 um long instead of 4 um (XRlmp, XRlmn, XRlsp, XRlsn) raise R_L, and with it gm x R_L, by about
a quarter, and the variant divides at every corner and crossing with the bias block's VBN_CML, as the following
table shows. Clock pairs 36 um wide instead of 24 um, which lower their overdrive, do not make it divide at
ff_hot_low. Both variants were run from the committed tree (3449e63 and 72a5f03) with quadgen written by `sed`.

    sed -E 's/^(XRl[ms][pn] VDD \S+ VSS rppd w=2.4u) l=4u/\1 l=5u/' spice/quadgen.sp > /tmp/quadgen_load5.sp
    sed -E 's/^(XMl[ms]c[sh] \S+ \S+ \S+ VSS sg13_lv_nmos) w=24u l=0.13u ng=8/\1 w=36u l=0.13u ng=12/' spice/quadgen.sp > /tmp/quadgen_clock36.sp
    CORNER=<corner> BENCH_WORKERS=1 python3 benches/quad.py [--drive A R] --quadgen /tmp/quadgen_load5.sp

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| quad_err, nominal (deg) | 0.025 | 0.035 | 0.090 | 0.044 | 0.152 | 0.013 | 0.181 |
| duty (%) | 49.51 to 49.52 | 49.55 to 49.56 | 49.69 to 49.72 | 49.33 to 49.35 | 49.91 to 49.95 | 49.47 to 49.48 | 49.86 to 49.92 |
| clock swing a side at quadgen (V) | 0.206 | 0.173 | 0.216 | 0.215 | 0.169 | 0.186 | 0.196 |
| quadgen power (mW) | 10.85 | 7.85 | 15.13 | 7.41 | 11.99 | 8.47 | 14.04 |
| run started (UTC) | 21:26 | 21:25 | 21:27 | 21:25 | 21:21 | 21:29 | 21:30 |

Every run ended with exit status 0 and gives schematic figures without mismatch. The clock pairs 36 um wide
were run at ff_hot_low alone (21:21 UTC, exit status 2, no output edges). The longer loads add a quarter to the
latch's output time constant, which the drawn wiring already set the latch current for (1.2 mA), so the quad
rows must be judged again at ss with mismatch on the extraction of the redrawn block. The clock pairs'
threshold, the tail's linear region and cmlbuf's swing at ff_hot_low are left as they are.
