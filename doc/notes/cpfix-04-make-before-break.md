# cpfix-04: the static offset still reached -19 to -37 ps at VCP 0.35 V and 0.85 V

**Seen** (benches/cp_offset.py after cpfix-01 to 03, doc/runs/cp_offset_<corner>.md of 2026-12-21): offsets of
-20.6 / -7.8 / -32.0 ps at tt, -18.8 / -2.6 / -37.4 ps at ss and -25.3 / -11.1 / -26.9 ps at ff (VCP 0.35 V /
VMID / 0.85 V, FB early). At ss the loop can settle anywhere in about 0.44-0.70 V of VTUNE, where these
offsets and pll_top's loads come to about -28 ps against the 25 ps lock_err limit.

**Cause.** Each side's VCP gate and dump gate were driven by one complementary pair (NOR and NAND of UP and
EN), so near mid-rail both transmission gates were off for part of every edge and ps or ns floated. The charge
each source or sink put on its floating node went to VCP or to dmp depending on the edge, and near the window
ends, where only one half of each gate conducts, the gap grew. With the gates driven make-before-break the up
side still delivered more than the down side. Splitting the pin current between the two VCP gates (tt, VCP
0.35 V) gave 75.8 fC a cycle through the up gate against 73.0 fC through the down gate. The up current
overshoots its plateau by about 10 % when its dump gate turns off, while the down current reaches its plateau
about 150 ps later, so the difference is a transient of the dump gates' turn-off and not a DC mismatch (the pump
bench's DC mismatch at 0.35 V is 0.13 %).

**Fix.** A make-before-break steering drive. UP and UPB (DN and DNB) are delayed by two inverters each. The VCP
gate is on while the pulse or its delayed copy is high, and the dump gate is off only while both are high. The
effective pulse width is then set by the midpoints of the two overlaps and, to first order, does not depend
on the overlap's length. The down side's delayed signals have one slow edge each (L = 0.4 um on the NMOS of the second inverter
of DN, L = 0.16 um on the PMOS of the second inverter of DNB), so that the down side's VCP gate turns off a few
ps later than the up side's. That lengthens the down pulse and centres the remaining offset. The slow fall of
the DN copy delays the turn-off of the PMOS half, so it acts near the window top. The slow rise of the DNB copy
delays the NMOS half and acts near the window bottom.

The attempts are listed in the table below. Their figures are the net charge per cycle at zero FB delay from
the bench's deck with cycles 6 to 11 averaged (scratch runs, not kept, tt unless stated), in fC (+ charges VCP
up, 1 fC is about 6.7 ps at 150 uA).

| attempt | 0.35 V | VMID | 0.85 V |
|---|---|---|---|
| steering of cpfix-03 (the same deck) | +2.97 | | +5.60 |
| make-before-break drive | +2.71 | +1.20 | +3.16 |
| make-before-break drive, ss | +2.40 | +0.53 | +3.04 |
| make-before-break drive, ff | +3.23 | +2.17 | +3.42 |
| as above without the 150 fF on ns | +3.32 | | +2.75 |
| as above with NMOS halves of 20 um (the PMOS halves' width) | +2.86 | | +3.27 |
| trim L = 0.3 um on both slow edges | -2.77 | | +3.31 |
| trim L = 0.2 um on the DNB copy only | +0.50 | -1.29 | |
| trim L = 0.5 um on the DN copy, 0.2 um on the DNB copy | | -2.33 | -1.88 |
| trim L = 0.4 um and 0.16 um (kept) | +0.84 | -0.71 | -0.68 |

Removing the 150 fF on ns and widening the NMOS halves gained nothing, so both were left as they were. The
figures of the kept circuit from the full bench are in doc/runs/cp_offset_<corner>.md.

**Result** (benches/cp_offset.py at commit 6e0ab54, schematic). The offsets at 0.35 V / VMID / 0.85 V are
-7.6 / +4.1 / +3.9 ps at tt, -8.8 / +8.5 / +14.2 ps at ss and -11.9 / -2.6 / -2.2 ps at ff. The trim near the
window top acts about 1.5 times as strongly at ss as at tt, so 0.85 V at ss stays 2 ps above the aim of about
12 ps. A slightly shorter L on the DN copy's NMOS would move it inside, but that needs the three corners rerun
and was not done.
