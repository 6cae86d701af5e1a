# ======================================================================================================================
# pfd.py  Phase-frequency detector bench
# ======================================================================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

T = 8e-9        # 125 MHz
EDGE = 20e-12
NCYC = 6
SKIP = 2
LOAD = 30e-15
PES = [0, 5, -5, 20, -20, 100, -100]   # ps


def body(pe, vdd, tag):
    t0 = 1e-9
    lines = [
        f"* pfd, phase error {pe} ps",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref 0 pulse(0 {vdd} {t0} {EDGE} {EDGE} {T/2-EDGE} {T})",
        f"Vfb fb 0 pulse(0 {vdd} {t0 + pe*1e-12} {EDGE} {EDGE} {T/2-EDGE} {T})",
        "Xp ref fb up upb dn dnb vdd 0 pfd",
        f"Cup up 0 {LOAD}", f"Cupb upb 0 {LOAD}", f"Cdn dn 0 {LOAD}", f"Cdnb dnb 0 {LOAD}",
        ".options method=trap",
        # a 1 ps step places the edges well below the 5 ps phase errors measured
        f".tran 1p {NCYC*T} 0 1p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xp.qu) v(xp.qd) v(xp.n1) v(xp.rstb) i(vdd)",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def cross(t, v, level, rising):
    """Crossings of level by linear interpolation (measure.crossings), rising or falling."""
    return ms.crossings(t, v, level, "rise" if rising else "fall")


def pulses(t, v, vdd, tmin):
    """(rise, fall) pairs of high pulses starting after tmin."""
    r = cross(t, v, vdd / 2, True)
    f = cross(t, v, vdd / 2, False)
    out = []
    for a in r[r > tmin]:
        after = f[f > a]
        if len(after):
            out.append((a, after[0]))
    return out


def skew(t, a, b, vdd, tmin):
    """largest |t(a rising) - t(b falling)| and |t(a falling) - t(b rising)| after tmin."""
    worst = 0.0
    for ra, fb_ in ((True, False), (False, True)):
        ea = cross(t, a, vdd / 2, ra)
        eb = cross(t, b, vdd / 2, fb_)
        ea = ea[ea > tmin]
        if len(ea) == 0 or len(eb) == 0:
            raise sr.SimError("no edges for the skew")
        for e in ea:
            worst = max(worst, np.min(np.abs(eb - e)))
    return worst


def analyse(d, vdd):
    t = d["time"]
    tmin = SKIP * T
    tmax = NCYC * T
    up = pulses(t, d["v(up)"], vdd, tmin)
    dn = pulses(t, d["v(dn)"], vdd, tmin)
    ncyc = NCYC - SKIP - 1
    if len(up) < ncyc or len(dn) < ncyc:
        raise sr.SimError(f"UP/DN pulses missing: {len(up)} / {len(dn)}")
    up, dn = up[:ncyc], dn[:ncyc]
    res = {}
    res["dt"] = np.mean([(b - a) - (d_ - c) for (a, b), (c, d_) in zip(up, dn)])
    res["up_w"] = np.mean([b - a for a, b in up])
    res["dn_w"] = np.mean([b - a for a, b in dn])
    res["overlap"] = np.mean([max(0.0, min(b, d_) - max(a, c)) for (a, b), (c, d_) in zip(up, dn)])
    res["skew_up"] = skew(t, d["v(up)"], d["v(upb)"], vdd, tmin)
    res["skew_dn"] = skew(t, d["v(dn)"], d["v(dnb)"], vdd, tmin)
    qu = cross(t, d["v(xp.qu)"], vdd / 2, True)
    qd = cross(t, d["v(xp.qd)"], vdd / 2, True)
    n1 = cross(t, d["v(xp.n1)"], vdd / 2, False)
    rs = cross(t, d["v(xp.rstb)"], vdd / 2, False)
    dl, da = [], []
    for r in rs[rs > tmin]:
        a, b, n = qu[qu < r], qd[qd < r], n1[n1 < r]
        if len(a) and len(b) and len(n):
            dl.append(r - n[-1])
            da.append(n[-1] - max(a[-1], b[-1]))
    res["reset_delay"] = np.mean(dl) if dl else np.nan
    res["and_delay"] = np.mean(da) if da else np.nan
    qf = cross(t, d["v(xp.qu)"], vdd / 2, False)
    dq = [qf[qf > r][0] - r for r in rs[rs > tmin] if np.any(qf > r)]
    res["reset_to_q"] = np.mean(dq) if dq else np.nan
    # power over whole cycles from the first REF edge after tmin
    t0 = 1e-9 + SKIP * T
    t1 = t0 + (NCYC - SKIP - 1) * T
    w = (t >= t0) & (t <= t1)
    res["power"] = ms.average_power(t, d["i(vdd)"], vdd, t[w][0], t[w][-1])
    # levels and 10-90 % edges of the outputs (30 fF each)
    res["up_levels"] = (d["v(up)"][w].min(), d["v(up)"][w].max())

    def edge(v, rising):
        lo = cross(t, v, 0.1 * vdd, rising)
        hi = cross(t, v, 0.9 * vdd, rising)
        a, b = (lo, hi) if rising else (hi, lo)
        ts = [b[b > x][0] - x for x in a[a > tmin] if np.any(b > x)]
        return max(ts) if ts else np.nan
    res["edges"] = {n: (edge(d[f"v({n})"], True), edge(d[f"v({n})"], False)) for n in ("up", "upb", "dn", "dnb")}
    return res


def transfer(dt_ps):
    """dt_ps: {phase error (ps): dt (ps)}. Returns the gain (slope of a straight-line fit of dt against pe over
    -20..+20 ps, measure.kvco_fit of degree 1) and the dead-zone error max(|dt(+5) - 5|, |dt(-5) + 5|) in ps."""
    x = np.array([-20, -5, 0, 5, 20])
    y = np.array([dt_ps[p] for p in x])
    gain = ms.kvco_fit(x, y, deg=1)[0][0]
    dz = max(abs(dt_ps[5] - 5), abs(dt_ps[-5] + 5))
    return float(gain), float(dz)


def main():
    c = sr.corner()
    vdd = c["vdd"]
    base = sr.run_dir("pfd")
    jobs = []
    for pe in PES:
        tag = f"pe{pe:+d}"
        jobs.append((sr.deck(body(pe, vdd, tag), title=f"pfd {tag}", cells=["pfd"]), base / tag, "run", ()))
    sr.run_many(jobs)
    res = {}
    for pe in PES:
        tag = f"pe{pe:+d}"
        res[pe] = analyse(sr.read_wrdata(base / tag / f"{tag}.dat", ["v(up)", "v(dn)", "v(xp.rstb)"]), vdd)
    r0 = res[0]
    print(f"corner = {c['point']}  vdd = {vdd}  temp = {c['temp']}")
    print(f"reset_width_ps = {r0['overlap']*1e12:.1f}")
    print(f"and_delay_ps = {r0['and_delay']*1e12:.1f}")
    print(f"reset_delay_ps = {r0['reset_delay']*1e12:.1f}")
    print(f"reset_to_q_ps = {r0['reset_to_q']*1e12:.1f}")
    print(f"up_width_ps = {r0['up_w']*1e12:.1f}")
    print(f"skew_up_ps = {max(r['skew_up'] for r in res.values())*1e12:.2f}")
    print(f"skew_dn_ps = {max(r['skew_dn'] for r in res.values())*1e12:.2f}")
    for pe in sorted(PES):
        name = f"dt_{'m' if pe < 0 else 'p'}{abs(pe)}_ps"
        print(f"{name} = {res[pe]['dt']*1e12:.2f}")
    gain, dz = transfer({pe: r["dt"] * 1e12 for pe, r in res.items()})
    print(f"gain = {gain:.3f}")
    print(f"deadzone_err_ps = {dz:.2f}")
    print(f"power_uw = {r0['power']*1e6:.1f}")
    print(f"up_levels_v = {r0['up_levels'][0]:.3f} {r0['up_levels'][1]:.3f}")
    for n, (tr, tf) in r0["edges"].items():
        print(f"{n}_rise_fall_10_90_ps = {tr*1e12:.1f} {tf*1e12:.1f}")
    bad = [v for v in (r0["overlap"], r0["reset_delay"], r0["and_delay"], r0["reset_to_q"], r0["power"])
           if not np.isfinite(v)]
    if bad:
        raise sr.SimError("a figure is missing")
    fails = []
    if not 150e-12 <= r0["reset_delay"] <= 250e-12:
        fails.append("reset delay outside 150-250 ps")
    if max(max(r["skew_up"], r["skew_dn"]) for r in res.values()) > 10e-12:
        fails.append("UP/UPB or DN/DNB skew above 10 ps")
    if dz > 2.5:
        fails.append("dead zone: dt at +-5 ps off by more than 2.5 ps")
    if r0["power"] > 200e-6:
        fails.append("power above 200 uW")
    for f in fails:
        print("FAIL:", f)
    if fails:
        sys.exit(1)


if __name__ == "__main__":
    main()
