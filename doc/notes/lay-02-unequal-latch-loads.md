# lay-02: the latch outputs and clocks were loaded unequally

**Seen.** The first clean extraction gave mn 27.0, mp 33.3, sn 33.5 and sp 28.4 fF of wiring, and CKP 16.3
against CKN 13.2 fF. The converter outputs were equal (8.5 to 8.6 fF).

**Cause.** The four output tracks lay side by side, so the two inner ones (mp, sn) had a signal neighbour on
each side and the outer ones only one. The same held for CKP and CKN. Stubs to the lowest track were also
shorter than those to the highest, and the left tile input ran beside the VSS strap while the others ran beside
a neighbouring output.

**Fix.** Grounded tracks now flank the clock group and the output group. Each M2 stub to these groups is carried
on to the far side of the group, so all stubs have one length. Grounded M4 lines sit between the tiles and
carry the tile VSS rail to the latch rail, so each tile input sees the same neighbours. The latch outputs now
read 36.06 to 36.38 fF and the clocks 19.58 and 19.59 fF (doc/runs/quadgen_layout.md). The shields stop at the
coupling tabs, because above them they only added about 4 fF to each converter output.
