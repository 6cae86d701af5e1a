# isf-03: the small-capacitor tail formula leads the fallback's kicked tail ISF and overstates it

**Seen.** In fallback (α above 0.9997 at every corner) the kicked tail ISF misses the formula by 0.35 to 0.40
rms, against a formula Γrms of 0.27 to 0.30. Fitted as a scaled and delayed copy of the formula, the kicks
match -0.53 times the formula 35° later at ss (misfit 0.027), -0.55 times it 30° later at tt (0.068) and
-0.58 times it 35° later at ff (0.061). The formula's Γ_eff,rms is 1.7 to 1.9 times the kicks', which puts
its white tail noise 4.5 to 5.8 dB above theirs.

**Cause.** The paper's small case moves a tail charge into the conducting devices within the same instant, in
the ratio g1 : g2. The tail node passes it on through C_tail / (g1 + g2), about 30 ps at ss and 26 ps at ff,
an eighth of a cycle. The tail ISF lies near 2 f0, where a first-order lag of that time constant keeps 0.56 to
0.62 of the amplitude and delays φ by 26° to 28°, close to the fitted copies. The sign is the kick's
orientation (charge put onto the tail node) against the formula's tail current and drops out of every noise
figure.

**Fix.** None in the formulas: they are the paper's, and the record shows both. L takes the kicks' ISF, so the
lag is in the phase-noise figures. The run records give the misfit per corner.
