# Run: benches/top_op.py at tt

The open-loop deck of `benches/loop.py` (pll_top on transistors, pump off, REF low, VCP held at VMID, band 2,
filter mode, N = 31, 44 ns) was run with and without `spicerun.OP_AID` (`.options rshunt=1e10`). Netlists are
`spice/*.sp` as of commit a834173, schematic, devices nominal. The stand-alone corner header is that of
`benches/spicerun.py`. Every run ended with exit status 0.

The commands were run from the project root on 2026-12-22 (UTC).

    CORNER=tt python3 benches/top_op.py                   # 02:08
    CORNER=tt python3 benches/top_op.py --no-aid          # 02:10
    CORNER=tt python3 benches/top_op.py --op-only         # 03:05
    CORNER=tt python3 benches/top_op.py --op-only --no-aid

The table below compares the two transients and the two operating points.

| figure | with the aid | without | difference |
|---|---|---|---|
| f over the last 20 ns (GHz) | 3.860125 | 3.860110 | 4 ppm |
| divider ratio (VCO cycles between FB edges) | 31 | 31 | none |
| supply power between FB edges (mW) | 11.5827 | 11.5829 | 0.0002 |
| run time, operating point and 44 ns (s) | 146.7 | 171.2 | |
| operating point alone (s) | 16.0 | 15.5 | |
| IREF_CP pin, VBN, VMID at the operating point (V) | 0.7069, 0.7139, 0.6000 | 0.7069, 0.7139, 0.6000 | none |
| supply current at the operating point (mA) | 9.0028 | 9.0516 | 0.5 % |

The supply current at the operating point differs because the divider cells' latches settle in another state
at DC. Their dynamic nodes are held by leakage alone there. Once the VCO runs, the power agrees to 0.2 uW. The
4 ppm of frequency is about 15 kHz, or 37 uV of VTUNE at 400 MHz/V.
