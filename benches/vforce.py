# ======================================================================================================================
# vforce.py  VFORCE hold bench through band search
# ======================================================================================================================
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

T_REF = 8e-9
T_BIAS = 125 * T_REF
# each search trial is 32 settle and 128 count cycles
COUNT_STARTS = [T_BIAS + (160 * k + 32) * T_REF for k in range(4)]
LIMIT = 10e-3
CELLS = ["bias", "cp", "lf"]


def deck(vdd, v0):
    up = f"pulse(0 {vdd} 1n 20p 20p 3n {T_REF})"
    upb = f"pulse({vdd} 0 1n 20p 20p 3n {T_REF})"
    dn = f"pulse(0 {vdd} 1n 20p 20p 0.5n {T_REF})"
    dnb = f"pulse({vdd} 0 1n 20p 20p 0.5n {T_REF})"
    tstop = COUNT_STARTS[-1] + 50e-9
    meas = "\n".join(
        f"meas tran vt{k} find v(vt) at={t:.6e}\nmeas tran vm{k} find v(vmid) at={t:.6e}\n"
        f"meas tran vc{k} find v(vcp) at={t:.6e}"
        for k, t in enumerate(COUNT_STARTS))
    body = f"""
Vdd vdd 0 {vdd}
Vvfo vfo 0 {vdd}
Ven en 0 0
Vi0 icp0 0 {vdd}
Vi1 icp1 0 0
Vup up 0 {up}
Vupb upb 0 {upb}
Vdn dn 0 {dn}
Vdnb dnb 0 {dnb}
Xb vdd 0 iref ivco vbn vmid bias
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Xl vcp vt 0 lf
Rv ivco 0 6k
.ic v(vcp)={v0} v(xl.nz)={v0} v(vt)={v0}
.tran {T_REF / 50:.4e} {tstop:.6e}
.control
option method=trap
run
{meas}
.endc
"""
    return sr.deck(body, title=f"vforce from filter at {v0} V", cells=CELLS)


def deviations(r):
    """|VTUNE - VMID| (V) at each count start from one run's measures r (vt<k>, vm<k>, k = 0..3) and the
    largest of them (measure.worst). A missing or non-finite measure is an error."""
    try:
        d = [abs(float(r[f"vt{k}"]) - float(r[f"vm{k}"])) for k in range(len(COUNT_STARTS))]
    except KeyError as e:
        raise sr.SimError(f"measure {e} missing")
    if not all(map(math.isfinite, d)):
        raise sr.SimError("a measure is not finite")
    return d, abs(ms.worst(d))


def main():
    cor = sr.corner()
    vdd = cor["vdd"]
    base = sr.run_dir("vforce")
    starts = [("0 V", 0.0), ("vdd", vdd)]
    names = [f"{p}{k}" for k in range(4) for p in ("vt", "vm", "vc")]
    jobs = [(deck(vdd, v0), base / f"start{i}", "vforce", names) for i, (_, v0) in enumerate(starts)]
    res = sr.run_many(jobs)
    print(f"# vforce bench, corner {cor['point']} (vdd {vdd} V, {cor['temp']} C)")
    print("| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \\|VTUNE - VMID\\| (mV) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for (label, _), r in zip(starts, res):
        devs, w = deviations(r)
        worst = max(worst, w)
        for k, t in enumerate(COUNT_STARTS):
            d = devs[k]
            print(f"| {label} | {k} | {t * 1e6:.3f} | {r[f'vm{k}']:.4f} | {(r[f'vc{k}'] - r[f'vm{k}']) * 1e3:+.3f} "
                  f"| {d * 1e3:.3f} |")
    print(f"vforce_worst_mv = {worst * 1e3:.3f}")
    print(f"limit 10 mV: {'met' if worst <= LIMIT else 'NOT MET'}")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sr.SimError as e:
        print(f"vforce bench FAILED: {e}", file=sys.stderr)
        sys.exit(1)
