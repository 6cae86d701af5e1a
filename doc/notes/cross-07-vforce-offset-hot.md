# cross-07: at ff_hot_low VFORCE holds VTUNE 10.19 mV off VMID

**Seen.** The vforce bench at ff_hot_low (ff devices, bcs passives, 1.14 V, 105 C) reads |VTUNE - VMID| =
10.19 mV at the first count start from a start at 0 V, against the limit of 10 mV, and 10.06 to 10.19 mV at
every other count start from both starts. The bench prints `limit 10 mV: NOT MET` and exits with status 0.
The same deck as an operating point gives the same 10.19 mV, so the error is a static offset of the force loop,
not settling (`doc/runs/crossings_pump.md`).

**Cause.** In force mode the cp's force stage (NMOS pair MFN1/MFN2 with the PMOS mirror MFP1/MFP2, about 4 uA a
branch) drives node o1, which the dump follower's output devices MBO1, MBO2, MBC3 and MBC4 also reach. The
follower's tails are switched off in force mode, but its mirrors and the cascodes stay biased, and hot they
carry leakage. At ff_hot_low these four devices draw a net 634 nA out of o1, and the force pair can only supply
it by running its two branches apart (MFP2 4.71 uA against MFN2 4.08 uA), which takes an input difference of
about 10 mV. The offset follows that current at every corner and crossing, about 16 uV a nanoampere, as the
diagnostic `CORNER=<corner> python3 benches/cross_diag.py vforce_op` shows:

| corner | net current of the idle follower out of o1 (nA) | VCP - VMID (mV) |
|---|---|---|
| ss_cold    | 0.1   | -0.02 |
| ff_wcs     | 2.2   | 0.29  |
| ff         | 2.2   | 0.39  |
| tt         | 15.0  | 0.89  |
| ss         | 101.9 | 3.07  |
| ss_bcs     | 102.8 | 3.03  |
| ff_hot_low | 633.9 | 10.19 |

**Fix.** Not made yet. The follower's output devices must carry nothing in force mode: while VFORCE = 1, small
switches should pull the gates of the follower's mirror outputs to their rails (bpd1 and bpd3 to VDD, bnd1 and
bnd3 to VSS) or take the cascode bias vcn to VSS, so that MBO1 to MBO4 and MBC3 to MBC5 are off and no current
reaches o1 but the force stage's. Raising the force stage's branch current from about 4 to 8 uA would only halve
the offset. After the change the vforce and pump benches must be rerun at tt, ss, ff and ff_hot_low, and
cp_offset at tt, since the switches load the follower's nodes in normal mode.
