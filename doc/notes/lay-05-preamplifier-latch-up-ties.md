# lay-05: the preamplifier rows lay beyond LU.b of a substrate tie

**Seen.** The first draw of the preamplifier band, before commit 386d9ad, passed Magic's own rule check, lvs and
pex, but the kit's KLayout deck reported 12 LU.b errors along the preamplifier row, at (16, 45.75), (79.1, 45.75),
(88.1, 45.75) and nine more.

**Cause.** LU.b asks that every N+ active inside the P-well lie within 20 um of a pSD tie. The preamplifier tails
and pairs sat between the substrate taps of the latch band's VSS rail (y = 0.6 um) and those of the converters'
VSS rail (y = 70.75 um), about 45 and 25 um from the row centre. Magic's deck has no latch-up rules, so the build
did not see it.

**Fix.** A pSD tap strip now runs the full width under the preamplifier VSS track, 7.85 um below the row centre,
with via stacks to the track. On the first try the stacks stood on a 5.2 um grid and one came 0.1 um from a tail
source stub, which Magic flagged as M2.b and V2.b. The stacks now skip the load stubs that cross the track and the
tail stubs that end on it. The KLayout deck then passed (`doc/runs/quadgen_layout.md`).
