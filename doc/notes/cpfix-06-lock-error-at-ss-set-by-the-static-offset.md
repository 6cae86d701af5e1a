# cpfix-06: lock_err_fallback at ss is set by the loop's static offset

**Seen.** lock_err_fallback read 24.43 ps at ss in the CI run of 2026-12-23 14:06 UTC against 25 ps, under the
23.75 ps that 5 % of margin needs. The same bench with the solver aid (commit 791d537) read 23.71 ps and
reached its 4 us cap without holding within 20 ps (`doc/runs/lock_err_ss_attempts.md`, attempt 1).

**Cause.** The settling run approaches a static error of about -17.5 ps (FB early), while the model, fed with the
pump charge of the same run, approaches +3.5 ps. The edge error was -23.9 ps at 3.0 us after the pump was
enabled, where the judged microsecond began, and -19.0 ps at 4.0 us. The remainder of the R1 C1 settling was
about 6 ps there in both the simulation and the model, so the static offset carries the rest. cp_offset at
VCP = 0.511 V, the lock point, reads -9.6 ps (d = -20 and +20 ps), against +8.5 ps at VMID (0.570 V), so the
pump's offset moves by 18 ps over 60 mV near the ss lock point. Averaging cycles 40 to 60 in place of 8 to 20
moved the figure by 0.04 ps, so the bench's window is settled. The remaining 8 ps between cp_offset and the
settling run were not traced.

**Fix.** The trim XMDD4P (the PMOS of the DNB copy's second inverter) was lengthened from L = 0.16 um to
0.17 um (commit cef84de). At L = 0.18 um cp_offset at 0.511 V read -0.7 ps, which would bring VMID at ss to
about +17 ps, so the smaller step was kept. The figures before and after, and the loop at ss, are in
`doc/runs/lock_err_ss_attempts.md`. The offset at VMID at ss is now +12.9 ps (d = -20 and +20 ps), at the aim
of about 12 ps.
