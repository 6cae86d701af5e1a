# pump-01: Icp rose 36 % across the VCP window

**Seen** (scratch DC sweep of bias + cp + lf, tt, code 1, first cut with 5/0.5 um and then 10/1 um sink fingers
at 25 uA): Icp = 125 uA at VCP = 0.25 V and 170 uA at 0.95 V; at VMID it was 167 uA instead of 150 uA.
The up/down mismatch stayed under 1.7 % (the replica loop works), but loop gain would follow VCP by +-15 %.

**Cause**: the lv NMOS at 25 uA per 5-10 um is in weak/moderate inversion, where its drain current depends
strongly on Vds (drain-induced barrier lowering): +24 % from Vds 0.4 to 1.0 V even at L = 1 um. The IREF diode
sat at Vds = Vgs (about 0.33 V) while the sinks sit at VCP, so Icp at VMID was also 11 % high.

**Fix**: sink fingers 8.3/2 um (span of Id over 0.22-0.92 V falls from 30 % to 18 % per device in a scratch
sweep); the IREF reference device's drain is raised to about 0.69 V by a source follower to its own gate
(MNSF/MNSB), so the mirror matches at mid-window; the 8.3 um finger (rather than 8) centres Icp on 150 uA at
VMID. Result: see doc/runs/pump_<corner>.md (span of Icp over the window). The remaining slope (about +-8 %)
needs cascodes, which do not fit in 0.25 V at the window edges: it is listed as not met / open in the report.
