# cross-10: at ff_hot_low and ss_bcs the bias block takes 0.538 and 0.503 mW against 0.4 mW

**Seen.** The pump bench at ff_hot_low (ff devices, bcs passives, 1.14 V, 105 C) gives a bias power of
0.538 mW, with IREF_VCO into its NMOS stand-in, against the architecture's 0.4 mW for the bias block, and at
ss_bcs (ss devices, bcs passives, 1.14 V, 105 C) 0.503 mW. It is 0.410 mW at tt and 0.268 mW at ss_cold (`doc/runs/crossings_pump.md` section 4).

**Cause.** The cause is note cross-02. The constant-gm core sets IREF_VCO and the CML replica's current to about
1/(mu Cox (W/L) R^2). Hot, with bcs resistors, that current is 154.1 uA (ff devices) and 144.5 uA (ss devices)
against 100.9 uA at tt, and the unit CML tail 129.8 and 117.1 uA against 101.7 uA. The core, its mirrors and the IREF_VCO output all scale with it,
while the V/R branch of IREF_CP moves only from 50.0 to 52.7 uA and 51.6 uA.

**Fix.** Not made yet. It is the mend proposed in cross-02: IREF_VCO and VBN_CML should come from a current that
is flat in temperature (the V/R branch, or a reference voltage over rppd) instead of the constant-gm core. The
bias power then follows IREF_CP's +-5 % and stays near 0.4 mW. Until that is decided, the bias block's power at
the crossings should be listed with cross-02. The pump bench must be rerun at the four crossings after the change.
