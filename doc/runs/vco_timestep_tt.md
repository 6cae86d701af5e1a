# VCO frequency against the time step, tt

## 1. Run

The trapezoidal rule shortens an LC cycle by a fraction of about (w h)^2/12, so a bench reads its oscillator
slightly slow. This run measures that error at the vco bench's step. All figures are schematic figures.

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run timestep`, exit status 0.
- Date: 2026-12-22 01:51 UTC, 28 s wall.
- Circuit and method: the vco bench's preset run of band 3 at VMID in both modes, at the bench's 4.5 ps step
  and at 2.25 ps.

## 2. Results

The following table gives the frequency at both steps and the error at 4.5 ps, extrapolated from the difference as
an error proportional to h^2.

| mode | f at 4.5 ps (GHz) | f at 2.25 ps (GHz) | difference (MHz) | error at 4.5 ps (MHz) |
|---|---|---|---|---|
| filter | 3.80496 | 3.80700 | -2.04 | -2.7 |
| fallback | 3.80875 | 3.81150 | -2.75 | -3.7 |

The bench's frequencies are 0.07 to 0.10 % low on this account. The mean VTUNE agreed within 0.05 mV between the
two steps. Every bench that runs 50 or more steps a cycle carries an error of this size, and the specification's
band limits sit about 200 MHz from the figures, so no correction is applied.
