# loop-01: the settling run slipped a cycle and ran VTUNE to the rail at release

**Seen.** First settling run (benches/loop.py, tt): at release VCP fell from 0.60 V to 0.10 V within 20 ns
although FB was 1 ns *late*, and the loop only locked after slipping a whole reference cycle.

**Cause.** The phase accumulator emitted its first FB edge at 1 ns, before REF's first edge at 8 ns. A tri-state
PFD pairs edges in the order they come: it took FB as 7 ns *ahead* of the following REF edge and held DN for
7 ns every cycle, so the pump drove the VCO the wrong way.

**Fix.** FB is held low until a moment of its low half, so that REF's first edge comes first (settling run); in
the whole-transistor runs REF has no edge before the one placed ahead of FB, and the pump is enabled only after
REF's first edge has cleared the PFD.
