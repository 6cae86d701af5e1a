# vco-08: three attempts leave the filter's phase-noise gain short of 3 dB

**Seen.** The committed VCO at tt, band 2, VTUNE 0.645 V gives L(1 MHz) of −113.35 dBc/Hz in filter mode and
−116.28 dBc/Hz in fallback in the ISF estimate, a gain of −2.93 dB against the stretch row's 3 dB. Three scratch
attempts at tt came out as follows (doc/runs/pn_gain_attempts.md).

| attempt | change | pn_gain dB | checks |
|---|---|---|---|
| 1 | CT1b moved onto Msw, Msw twice as wide | −2.57 | pass, squegging 1.8 % at ff band 0 |
| 2 | 300 uA tail leg on in filter mode | −2.86 | 2A above Vth at ff |
| 3 | attempt 2 with Md, Mt and the legs at L = 2 um | −0.56 | 2A above Vth at ff |
| 3b | the L = 2 um mirror alone | −1.48 | pass at tt |

**Cause.** In filter mode the tail term is flicker noise, not the CT branch's white noise. The branch does
raise the tail node's white current PSD five to twelve times, as note isf-04 found, but with the tail ISF that
CT leaves, its share sits near −130 dBc/Hz in every run. What sets the tail term is the tail current's
flicker, the same K in both modes, brought up by a tail ISF mean of about 0.08 in filter mode against 0.01 to
0.04 in fallback. The mirror's flicker passes the 2.7 MHz gate filter, so the longer mirror took the tail term
from −117 to −125 dBc/Hz and gave the largest step. Once it is gone, the pair and tank terms set L in both
modes and they are no better in filter mode. Even at equal amplitude (attempt 3) filter mode's tank ISF one
period after a kick is 0.80 against fallback's 0.75, and its pair term is 0.4 dB higher. A gain of 3 dB would need
the filter mode's pair and tank terms about 3.5 dB below fallback's, which at these ISFs means about 1.5 times
fallback's amplitude. 2A ≤ Vth allows none of that at ff, where attempt 2's 13 % already exceeds it.

**Fix.** Not made, and no change is carried. The longer tail mirror is worth about 1.5 dB of gain at unchanged
amplitude and lowers both modes' tail flicker, so it is the candidate for a later revision once its fallback
start-up margin, bias start-up and the ss and ff estimates are run. The row is out of reach with a CT-only tail
filter under 2A ≤ Vth in this estimate. It needs a change of topology that lets filter mode carry a larger
swing or a smaller tank ISF, which the architecture does not plan.
