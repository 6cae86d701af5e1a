# Run: quad bench at ss on the extracted quadgen, VBN from the bias block

The quad rows at ss were run once with the bias block in the deck, so that VBN_CML comes from the block's replica
loop (held at 0.42 vdd, 100.1 uA a unit tail at ss) with the block's own mismatch, instead of the bench's unit
tail held at 100 uA that the signoff configuration uses. quadgen is the extraction of `make div2-layout` (layout
of commit 0927fb9), cmlbuf a and the bias block are schematics, and the drive is the tank's at ss (0.1731 V a
side through 87.7 ohm).

## 1. Run

The run was made on 2026-12-23 between 21:43 and 22:00 UTC on the tree of commit 18ae798 (the replica held at
0.42 vdd, the quad bench taking VBN from the bias block by default), with the quad bench's cell list in
`signoff/baztailpll.toml` given the bias cell, which its netlist then needs:

    make div2-layout
    # signoff/baztailpll.toml, bench quad: command = "python3 benches/quad.py", cell = ["cmlbuf", "quadgen", "bias"]
    BENCH_WORKERS=6 signoff sim signoff/baztailpll.toml quad --corner ss --out build/signoff/quad_ext_ss_bias

Each sample's log says "quadgen: extracted netlist, cmlbuf: schematic" and "VBN: the bias block". The committed
configuration runs the same bench with `--bench-vbn` and without the bias cell.

## 2. Rows

quad_err is missed in one sample of 20, and both duty rows are met.

| row | limit | figure | sample |
|---|---|---|---|
| quad_err | at most 2 deg | 2.1305 deg | 1 |
| duty_min | at least 48 % | 48.7398 % | 13 |
| duty_max | at most 52 % | 49.0953 % | 1 |

The 20 quad_err figures have a standard deviation of 0.583 deg, and quadgen draws 8.56 to 8.60 mW. The signoff
run with the bench's unit tail (`doc/runs/quad_extracted_ss.md`) gave 1.4789 deg worst of 20. The deck with the
bias block draws other mismatch samples for the same seeds (note bias-03), so the two worst figures are two
draws. The spread of this run is wider, and the bias block's own mismatch, which moves every tail together, was
not separated from the draw.

## 3. Samples

The table gives each sample's figures.

| sample | quad_err (deg) | duty_min (%) | duty_max (%) |
|---|---|---|---|
| 1 | 2.1305 | 48.8264 | 49.0953 |
| 2 | 1.6903 | 48.8443 | 49.0364 |
| 3 | 1.3102 | 48.8897 | 49.0010 |
| 4 | 1.4503 | 48.7954 | 49.0122 |
| 5 | 0.4884 | 48.8365 | 48.9704 |
| 6 | 1.0210 | 48.8358 | 48.9287 |
| 7 | 0.3501 | 48.7600 | 49.0812 |
| 8 | 0.7122 | 48.8521 | 48.9314 |
| 9 | 1.0005 | 48.9488 | 49.0500 |
| 10 | 1.5711 | 48.8646 | 48.9836 |
| 11 | 0.2162 | 48.7997 | 48.9597 |
| 12 | 0.2995 | 48.8212 | 49.0202 |
| 13 | 1.3589 | 48.7398 | 48.9735 |
| 14 | 0.5053 | 48.9083 | 48.9494 |
| 15 | 0.7226 | 48.8297 | 48.9797 |
| 16 | 0.3652 | 48.8235 | 48.9117 |
| 17 | 0.3324 | 48.8406 | 48.8970 |
| 18 | 1.7609 | 48.8780 | 49.0241 |
| 19 | 0.8765 | 48.8017 | 48.9605 |
| 20 | 0.3426 | 48.9216 | 48.9790 |
