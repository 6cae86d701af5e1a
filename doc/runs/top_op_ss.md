# Run: benches/top_op.py at ss

The open-loop deck of `benches/loop.py` (pll_top on transistors, pump off, REF low, VCP held at VMID, band 2,
filter mode, N = 31, 44 ns) was run with and without `spicerun.OP_AID` (`.options rshunt=1e10`). Netlists are
`spice/*.sp` as of commit a834173, schematic, devices nominal. The stand-alone corner header is that of
`benches/spicerun.py`. Every run ended with exit status 0.

The commands were run from the project root on 2026-12-22 (UTC).

    CORNER=ss python3 benches/top_op.py                   # 02:13
    CORNER=ss python3 benches/top_op.py --no-aid          # 02:15
    CORNER=ss python3 benches/top_op.py --op-only         # 03:06

The table below compares the two transients.

| figure | with the aid | without | difference |
|---|---|---|---|
| f over the last 20 ns (GHz) | 3.827699 | 3.827685 | 4 ppm |
| divider ratio (VCO cycles between FB edges) | 31 | 31 | none |
| supply power between FB edges (mW) | 9.8548 | 9.8550 | 0.0002 |
| run time, operating point and 44 ns (s) | 138.3 | 143.9 | |

With the aid the operating point alone took 23.3 s and gave IREF_CP pin 0.7019 V, VBN 0.8250 V, VMID 0.5700 V
and a supply current of 7.7347 mA.
