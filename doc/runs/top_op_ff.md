# Run: benches/top_op.py at ff

The open-loop deck of `benches/loop.py` (pll_top on transistors, pump off, REF low, VCP held at VMID, band 2,
filter mode, N = 31, 44 ns) was run with and without `spicerun.OP_AID` (`.options rshunt=1e10`). Netlists are
`spice/*.sp` as of commit a834173, schematic, devices nominal. The stand-alone corner header is that of
`benches/spicerun.py` (ff, 1.26 V, -40 C, bcs passives).

The commands were run from the project root on 2026-12-22 (UTC).

    CORNER=ff python3 benches/top_op.py --op-only         # 01:57, exit status 0
    CORNER=ff python3 benches/top_op.py                   # 02:00, exit status 0
    CORNER=ff python3 benches/top_op.py --no-aid          # 02:18, stopped at 03:01

With the aid the operating point converged in 13.4 s (IREF_CP pin 0.6914 V, VBN 0.6338 V, VMID 0.6300 V,
supply current 10.681 mA). The whole run then took 142.0 s and gave the figures in the table below.

| figure | with the aid |
|---|---|
| f over the last 20 ns (GHz) | 3.880789 |
| divider ratio (VCO cycles between FB edges) | 31 |
| supply power between FB edges (mW) | 13.3480 |

Without the aid, ngspice printed "True gmin stepping failed", then "Transient op started" after source stepping
had failed, and it was still in the transient operating point after 43 minutes. The process was then stopped,
so the script exited with status 1. The same failure is described in `doc/notes/loop-05-ff-operating-point.md`.
