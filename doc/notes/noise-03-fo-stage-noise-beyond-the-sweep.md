# noise-03: the noise bench stops at ss on the divider's new FO stage

**Seen.** In the CI run of 2026-12-23 22:18 UTC (`doc/runs/ci_2026-12-23_2218.md`) the noise bench at ss
stopped on segment fo_f1, the self-biased inverter f1 that div23_cml's differential FO stage now drives through
150 fF (note cml-10). Its .noise spectrum held 10.1 % of its area in the top decade below 1e12 Hz, over the
bench's 10 %, so the bench judged that the sweep had stopped inside the node's band. At tt the bench passed.

**Cause.** Not traced. A sweep to 1e13 Hz did not settle it: segment cmlbuf_d then held 16.4 % of its noise in
the decade below 1e13 Hz, so its spectrum still carries noise past 1 THz, and a wider sweep only
moves the miss.

**Fix.** Not made. The next step is the spectrum of fo_f1 at ss against tt, and a sweep stop or a bound of the
top decade set from the node's own bandwidth (its pole from the 20 kohm feedback and the node's capacitance)
rather than one stop for every node.
