# ======================================================================================================================
# tank.py  The tank's drive and bands at the run's point
# ======================================================================================================================
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
import vco  # noqa: E402

CHANNEL = 3.875e9
FILTER = 1

# ---- small-signal resonance table
AC_POINTS = 5
AC_FROM = 3.0e9
AC_TO = 4.6e9
AC_COUNT = 33

# ---- landing search
# The large-signal frequency sits 0 to 20 MHz off the small-signal resonance, so the first run is placed from
# the table and each later one from the offset the run before it measured.
LAND_TOL_HZ = 5e6
LAND_RUNS = 3

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}
COMMENT = re.compile(r"\s\$|;")


class Drive(dict):
    """Band, VTUNE, frequency, amplitude a side and resistance a side of the tank at the channel."""


# ---------------------------------------------------------------------------------------------------------------
# Nominal decks
# ---------------------------------------------------------------------------------------------------------------
def without_mismatch(text):
    """The deck with mm_ok=0 on every kit device instance, so that a mismatch header leaves it nominal."""
    out = []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("x") and KIT_DEVICES & {w.lower() for w in words} and "mm_ok" not in line.lower():
            m = COMMENT.search(line)
            code, rest = (line, "") if not m else (line[:m.start()], line[m.start():])
            line = f"{code.rstrip()} mm_ok=0" + (f" {rest.strip()}" if rest else "")
        out.append(line)
    return "\n".join(out) + "\n"


def check_cells():
    # signoff writes only the cells that a bench lists, and a drive deck without them stops on an unknown
    # subcircuit far from the cause
    text = sr.netlist_text(vco.CELLS)
    missing = [c for c in vco.CELLS if not re.search(rf"(?im)^\.subckt\s+{c}\s", text)]
    if missing:
        where = "the signoff netlist" if sr.under_signoff() else "spice/"
        raise sr.SimError(f"{where} holds no {', '.join(missing)}: the tank's drive is measured on "
                          f"{', '.join(vco.CELLS)}, so the bench must list them in its cells")


# ---------------------------------------------------------------------------------------------------------------
# Resistance
# ---------------------------------------------------------------------------------------------------------------
_resistance = {}


def resistance_from(gtank, gmp):
    """The tank's loss a side (ohm): half of Rp,diff = 1 / (gtank + gm / 2), gtank read with the pair in."""
    loss = gtank + gmp / 2
    if not (np.isfinite(gtank) and np.isfinite(gmp) and gmp > 0 and loss > 0):
        raise ms.MeasureError(f"tank conductance {gtank} S with pair gm {gmp} S gives no loss")
    return 0.5 / loss


def resistance():
    """The tank's resistance a side at 3.8 GHz at this point, from the vco bench's rest point (band 3, VMID)."""
    key = (sr.header_text(), sr.corner()["vdd"])
    if key not in _resistance:
        check_cells()
        text = without_mismatch(vco.rest_deck(sr.corner()["vdd"], FILTER))
        r = sr.run(text, sr.run_dir("tank") / "rest", "run", vco.REST_VALUES)
        _resistance[key] = resistance_from(r["gtank"], r["gmp"])
    return _resistance[key]


# ---------------------------------------------------------------------------------------------------------------
# Small-signal resonance by band and VTUNE
# ---------------------------------------------------------------------------------------------------------------
def ac_points(vdd):
    lo, hi = vco.window(vdd)
    return list(np.linspace(lo, hi, AC_POINTS))


def ac_deck(vdd, points):
    steps = []
    for band in range(8):
        bits = [(band >> k) & 1 for k in range(3)]
        for k, v in enumerate(points):
            steps += [*[f"alter vb{i} dc = {bits[i] * vdd}" for i in range(3)],
                      f"alter vvcp dc = {v:.6f}",
                      f"ac lin {AC_COUNT} {AC_FROM:.4e} {AC_TO:.4e}",
                      f"let y{band}{k} = imag(1 / (v(outp) - v(outn)))",
                      f"meas ac fres_{band}_{k} when y{band}{k}=0 cross=1"]
    body = (vco.bench_sources(0, FILTER, vdd / 2, vdd, start=None) + vco.tank_circuit() +
            "* 1 A across the tank\nIacp 0 outp dc 0 ac 1\nIacn outn 0 dc 0 ac 1\n.control\n" +
            "\n".join(steps) + "\n.endc\n")
    return sr.deck(body, title="tank: resonance by band and VTUNE, filter mode", cells=vco.CELLS)


def ac_table(vdd):
    """VTUNE points and the small-signal resonance (Hz) of each band at them, filter mode."""
    points = ac_points(vdd)
    names = [f"fres_{b}_{k}" for b in range(8) for k in range(len(points))]
    r = sr.run(without_mismatch(ac_deck(vdd, points)), sr.run_dir("tank") / "resonance", "run", names)
    table = np.array([[r[f"fres_{b}_{k}"] for k in range(len(points))] for b in range(8)])
    return points, table


def band_fit(points, row):
    """f(VTUNE) of one band through its resonance points, which must rise. A cubic does not serve: at -40 C the
    varactors turn over between two points and the band is flat above them, so a cubic falls at both ends.
    The monotone cubic interpolant keeps the points' order."""
    from scipy.interpolate import PchipInterpolator
    if np.any(np.diff(np.asarray(row, dtype=float)) <= 0):
        raise ms.MeasureError("a band's resonance does not rise with VTUNE")
    return PchipInterpolator(np.asarray(points, dtype=float), np.asarray(row, dtype=float))


def vtune_at(fit, f_target, lo, hi):
    """The VTUNE in [lo, hi] at which a band's f(VTUNE) equals f_target."""
    from scipy.optimize import brentq
    g = lambda x: float(fit(x)) - f_target
    if g(lo) * g(hi) > 0:
        raise ms.MeasureError(f"{f_target:.6e} Hz is outside the band's range over {lo}..{hi} V")
    return float(brentq(g, lo, hi, xtol=1e-7))


def place(points, table, offset, target=CHANNEL):
    """Band and VTUNE of the target with the table moved by offset (Hz): the band whose f(VMID) is nearest,
    as the band search finds it, and the VTUNE on that band's curve."""
    points, table = np.asarray(points, dtype=float), np.asarray(table, dtype=float)
    if table.shape != (8, len(points)) or not np.all(np.isfinite(table)):
        raise ms.MeasureError(f"resonance table of shape {table.shape} against {len(points)} VTUNE points")
    vmid = (points[0] + points[-1]) / 2
    fits = [band_fit(points, row) for row in table]
    band, _ = loop.place_band(lambda b: float(fits[b](vmid)) + offset, target, 0)
    return band, vtune_at(fits[band], target - offset, points[0], points[-1]), fits


# ---------------------------------------------------------------------------------------------------------------
# Runs from a preset amplitude
# ---------------------------------------------------------------------------------------------------------------
def preset_runs(specs, folder):
    """(band, tail_en, vcp) points on the vco bench's circuit and method, mismatch off. A run whose halves
    disagree runs once more, longer, as the vco bench does. Returns {spec: (figures, waveforms, t_end)}."""
    vdd = sr.corner()["vdd"]

    def job(spec, settle):
        band, te, vcp = spec
        tstop = settle + 2 * vco.T_HALF
        tsave = tstop - (2 * vco.T_HALF + 1 / 3.4e9)
        text = without_mismatch(vco.tran_deck(band, te, vcp, vdd, tstop, "preset", tsave))
        name = vco.point_name(band, te, vcp, "preset") + ("" if settle == vco.T_SETTLE[te] else "_long")
        return (text, Path(folder) / name, "run", ()), tstop

    def read(spec, built):
        w = sr.read_wrdata(built[0][1] / "wave.txt", vco.WAVE)
        return vco.point_figures(w, built[1]), w, built[1]

    built = {s: job(s, vco.T_SETTLE[s[1]]) for s in specs}
    sr.run_many([b[0] for b in built.values()])
    out = {s: read(s, b) for s, b in built.items()}
    again = [s for s in specs if vco.unsettled(out[s][0])]
    if again:
        built = {s: job(s, vco.T_SETTLE_LONG) for s in again}
        sr.run_many([b[0] for b in built.values()])
        for s, b in built.items():
            out[s] = read(s, b)
            why = vco.unsettled(out[s][0])
            if why:
                raise sr.SimError(f"band {s[0]} tail_en {s[1]} VCP {s[2]:.3f} V not settled after "
                                  f"{vco.T_SETTLE_LONG * 1e9:.0f} ns: {why}")
    return out


def side_amplitudes(w, freq, t_end, span=2 * vco.T_HALF):
    """Fundamental of each tank side over the whole periods of the last span before t_end."""
    return [fundamental(w["time"], w[f"v(out{s})"], freq, t_end - span, t_end, 1)[0] for s in "pn"]


def drive():
    """The tank at the channel at this point, filter mode: the landing placed on the resonance table and
    confirmed by runs from a preset amplitude, the fundamental a side there, and the resistance a side."""
    vdd = sr.corner()["vdd"]
    check_cells()
    points, table = ac_table(vdd)
    folder = sr.run_dir("tank") / "landing"
    offset, slip, runs = 0.0, 0.0, []
    for _ in range(LAND_RUNS):
        band, vtune, fits = place(points, table, offset)
        vcp = float(np.clip(vtune - slip, points[0], points[-1]))
        figures, w, t_end = preset_runs([(band, FILTER, vcp)], folder)[(band, FILTER, vcp)]
        runs.append((band, vcp, figures["f"]))
        offset = figures["f"] - float(fits[band](figures["vtune"]))
        slip = figures["vtune"] - vcp
        again, _, _ = place(points, table, offset)
        if again == band and abs(figures["f"] - CHANNEL) <= LAND_TOL_HZ:
            break
    else:
        raise sr.SimError(f"no run within {LAND_TOL_HZ / 1e6:.0f} MHz of {CHANNEL / 1e9:.3f} GHz in "
                          f"{LAND_RUNS} tries: " + ", ".join(f"band {b} VCP {v:.3f} V {f / 1e9:.4f} GHz"
                                                            for b, v, f in runs))
    amp_p, amp_n = side_amplitudes(w, figures["f"], t_end)
    return Drive(band=band, vcp=vcp, vtune=figures["vtune"], freq=figures["f"], amp=(amp_p + amp_n) / 2,
                 amp_p=amp_p, amp_n=amp_n, res=resistance(), offset=offset, runs=len(runs))


def fastest_band():
    """Highest frequency of band 0 at the top of the tuning window in either tail mode (Hz), each referred
    to its target VTUNE along the band as the vco bench refers it."""
    vdd = sr.corner()["vdd"]
    check_cells()
    _, hi = vco.window(vdd)
    points = vco.plan_points([hi], vco.window(vdd))
    specs = [(0, te, v) for te, _ in vco.MODES for v in points]
    out = preset_runs(specs, sr.run_dir("tank") / "fastest")
    best = []
    for te, _ in vco.MODES:
        vt = [out[(0, te, v)][0]["vtune"] for v in points]
        f = [out[(0, te, v)][0]["f"] for v in points]
        referred, _ = vco.refer_to_targets(points, vt, f)
        best.append(float(referred[points.index(round(hi, 6))]))
    return max(best)


def print_drive(d):
    print(f"# landing: band {d['band']}, VTUNE {d['vtune']:.4f} V, filter mode ({d['runs']} run"
          f"{'s' if d['runs'] > 1 else ''} from a preset amplitude, {d['offset'] / 1e6:+.1f} MHz off the "
          f"small-signal resonance)")
    print(f"tank_freq_ghz = {d['freq'] / 1e9:.5f}")
    print(f"drive_amp_v = {d['amp']:.4f}")
    print(f"drive_r_ohm = {d['res']:.2f}")


# ---------------------------------------------------------------------------------------------------------------
# Drive shared by the bench runs of one signoff run
# ---------------------------------------------------------------------------------------------------------------
# The drive is nominal, so the samples and bench runs at one point share it: the first run measures it under
# a file lock and the others wait and read it. The file lies in the signoff run's own folder, which signoff
# empties when a run starts, and its key holds the point and a hash of all the drive is made from.
SHARED_FILE = "tank_drive.json"
SHARED_CODE = ("tank.py", "vco.py", "spicerun.py")
INTEGERS = ("band", "runs")
FIGURES = ("vcp", "vtune", "freq", "amp", "amp_p", "amp_n", "res", "offset")


def shared_folder():
    """The signoff run's folder (build/signoff/NAME) holding $SIGNOFF_DIR, or None outside it."""
    if not (sr.under_signoff() and os.environ.get("SIGNOFF_DIR")):
        return None
    base = (sr.ROOT / "build" / "signoff").resolve()
    here = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if base not in here.parents:
        return None
    return base / here.relative_to(base).parts[0]


def cell_blocks(text, cells):
    """The .subckt blocks of the named cells, in the order named."""
    blocks = []
    for c in cells:
        m = re.search(rf"(?ims)^\.subckt\s+{c}\s.*?^\.ends\b", text)
        if not m:
            raise sr.SimError(f"the netlist holds no cell {c}")
        blocks.append(m.group(0))
    return blocks


def drive_key():
    """The point and a hash of the header, the cells of the drive and the benches' code. The header's comment
    lines and seed are left out, because they name the mismatch sample, which the nominal drive does not see."""
    lines = [" ".join(re.sub(r"(?i)\bseed\s*=\s*\S+", "", ln).split()) for ln in sr.header_text().splitlines()
             if not ln.lstrip().startswith("*")]
    header = "\n".join(lines)
    digest = hashlib.sha256(header.encode())
    for block in cell_blocks(sr.netlist_text(vco.CELLS), vco.CELLS):
        digest.update(block.encode())
    for name in SHARED_CODE:
        digest.update((Path(__file__).resolve().parent / name).read_bytes())
    return f"{sr.corner()['point']} {digest.hexdigest()[:20]}"


def read_shared(path):
    """{key: Drive} of the shared file; an unreadable or incomplete file is an error, never a fresh start."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        table = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise sr.SimError(f"shared drive file {path} does not parse: {e}")
    if not isinstance(table, dict):
        raise sr.SimError(f"shared drive file {path} holds no table of drives")
    out = {}
    for key, entry in table.items():
        if not (isinstance(entry, dict) and set(entry) == set(INTEGERS + FIGURES)):
            raise sr.SimError(f"shared drive file {path}: entry {key!r} lacks a field or has a stray one")
        good = (all(type(entry[k]) is int for k in INTEGERS)
                and all(isinstance(entry[k], (int, float)) and np.isfinite(entry[k]) for k in FIGURES)
                and entry["amp"] > 0 and entry["res"] > 0 and entry["freq"] > 0)
        if not good:
            raise sr.SimError(f"shared drive file {path}: entry {key!r} holds a value out of range")
        out[key] = Drive(entry)
    return out


def write_shared(path, table):
    path = Path(path)
    scratch = path.with_name(path.name + ".new")
    scratch.write_text(json.dumps({k: {f: v for f, v in d.items()} for k, d in table.items()}, indent=1) + "\n")
    os.replace(scratch, path)


def shared_drive():
    """The drive at this point and where it came from: measured here, or read from the signoff run's file.
    Each point has a lock of its own, so that the points measure their drives side by side, and the file has
    one more, held only to read and write it."""
    folder = shared_folder()
    if folder is None:
        return drive(), "measured at this point"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / SHARED_FILE
    key = drive_key()
    slug = hashlib.sha256(key.encode()).hexdigest()[:16]
    with open(folder / f"{SHARED_FILE}.{slug}.lock", "w") as point_lock:
        fcntl.flock(point_lock, fcntl.LOCK_EX)
        with open(folder / (SHARED_FILE + ".lock"), "w") as file_lock:
            fcntl.flock(file_lock, fcntl.LOCK_EX)
            table = read_shared(path)
        if key in table:
            return table[key], f"read from {path} ({key})"
        d = drive()
        clean = Drive({k: int(d[k]) for k in INTEGERS}, **{k: float(d[k]) for k in FIGURES})
        with open(folder / (SHARED_FILE + ".lock"), "w") as file_lock:
            fcntl.flock(file_lock, fcntl.LOCK_EX)
            table = read_shared(path)
            table[key] = clean
            write_shared(path, table)
        return clean, f"measured at this point, written to {path} ({key})"


# ---------------------------------------------------------------------------------------------------------------
# Waveform figures
# ---------------------------------------------------------------------------------------------------------------
def fundamental(t, v, freq, t_from, t_to, harmonics=3):
    """Amplitudes of v at freq and its harmonics, over the whole periods of freq that fit in [t_from, t_to]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ms.MeasureError("waveform not finite or of unequal length")
    if not (freq > 0 and np.isfinite(freq)):
        raise ms.MeasureError(f"frequency {freq} is not positive")
    cycles = int(np.floor((t_to - t_from) * freq + 1e-9))
    t_end = t_from + cycles / freq
    if cycles < 2 or t_from < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise ms.MeasureError("fewer than two whole periods of the waveform in the window")
    grid = np.linspace(t_from, t_end, 64 * harmonics * cycles + 1)
    vg = np.interp(grid, t, v)
    span = t_end - t_from
    return [float(2.0 / span * abs(np.trapezoid(vg * np.exp(-2j * np.pi * k * freq * grid), grid)))
            for k in range(1, harmonics + 1)]


def tank_figures(d, t_to, window):
    """Frequency, fundamental a side, harmonics, common mode and amplitude drift of the tank over a window."""
    t = d["time"]
    t_from = t_to - window
    diff = d["v(outp)"] - d["v(outn)"]
    freq = ms.frequency(t, diff, 0.0, t_from=t_from)
    side = {s: fundamental(t, d[f"v(out{s})"], freq, t_from, t_to) for s in "pn"}
    first = fundamental(t, diff, freq, t_from, t_from + window / 2, 1)[0]
    second = fundamental(t, diff, freq, t_from + window / 2, t_to, 1)[0]
    w = (t >= t_from) & (t <= t_to)
    cm = float(np.trapezoid(((d["v(outp)"] + d["v(outn)"]) / 2)[w], t[w]) / (t[w][-1] - t[w][0]))
    return dict(freq=freq, amp_p=side["p"][0], amp_n=side["n"][0], amp=(side["p"][0] + side["n"][0]) / 2,
                h2_dbc=20 * np.log10(max(side[s][1] / side[s][0] for s in "pn")),
                h3_dbc=20 * np.log10(max(side[s][2] / side[s][0] for s in "pn")),
                cm=cm, drift_pct=100.0 * (second - first) / first)
