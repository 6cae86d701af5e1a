#!/usr/bin/env python3
# ======================================================================================================================
# full_memory.py  ngspice memory of whole-chip runs against simulated time
# ======================================================================================================================
import argparse
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

MARKS = (10e-9, 20e-9, 30e-9, 40e-9, 50e-9)
CHUNK = 5e-9


def rss_mb(pid):
    try:
        for line in Path(f"/proc/{pid}/status").read_text().splitlines():
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) / 1024
    except OSError:
        pass
    return None


class Sampler:
    """VmRSS of one process once a second, with the simulated time that `now` reports."""

    def __init__(self, pid, now):
        self.pid, self.now, self.rows = pid, now, []
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self.loop, daemon=True)
        self.thread.start()

    def loop(self):
        t0 = time.time()
        while not self.stop.is_set():
            rss = rss_mb(self.pid)
            if rss is not None:
                self.rows.append((time.time() - t0, self.now(), rss))
            self.stop.wait(1.0)

    def close(self):
        self.stop.set()
        self.thread.join()
        return self.rows


def raw_time(path):
    """Last time point written so far to a binary rawfile."""
    try:
        data = Path(path).read_bytes()
    except OSError:
        return 0.0
    start = data.find(b"Binary:\n")
    if start < 0:
        return 0.0
    count = int(data[:start].split(b"No. Variables:")[1].split()[0])
    body = len(data) - start - len(b"Binary:\n")
    points = body // (8 * count)
    if points == 0:
        return 0.0
    offset = start + len(b"Binary:\n") + (points - 1) * 8 * count
    return float(np.frombuffer(data[offset:offset + 8], dtype="<f8")[0])


# ==================================================================================================================== #
# The four cases
# ==================================================================================================================== #
def batch_case(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sr.SPICEINIT.format(osdi=sr.OSDI))
    (folder / "chip.sp").write_text(text)
    raw = folder / "chip.raw"
    raw.unlink(missing_ok=True)
    t0 = time.time()
    with open(folder / "chip.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "-r", raw.name, "chip.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
        sampler = Sampler(p.pid, lambda: raw_time(raw))
        p.wait()
    rows = sampler.close()
    if p.returncode != 0:
        raise sr.SimError(f"ngspice exited {p.returncode} in {folder}; see {folder / 'chip.log'}")
    return rows, time.time() - t0


def session_case(text, folder, n, alter, t_end):
    vdd = sr.corner()["vdd"]
    state = {"t": 0.0}
    t0 = time.time()
    with sr.Session(text, folder, "chip", kind="memory probe") as s:
        sampler = Sampler(s.proc.pid, lambda: state["t"])
        _, place = loop.preroll(s, n, loop.PHASE_STEP, loop.PREROLL_VECTORS)
        state["t"] = s.now()
        if alter:
            s.cmd(f"alter @vref[pulse] = [ {loop.ref_pulse(vdd, place['ref_delay'])} ]")
            s.cmd(f"alter @vcpen[pwl] = [ {loop.cpen_pwl(vdd, place['t_en'])} ]")
        t = state["t"]
        while t < t_end - 1e-12:
            t = min(t + CHUNK, t_end)
            s.tran_until(t)
            state["t"] = t
        rows = sampler.close()
    return rows, time.time() - t0, place


def at_marks(rows):
    """RSS (MB) at the first sample at or past each mark of simulated time, and the peak."""
    out = []
    for mark in MARKS:
        hit = [r for r in rows if r[1] >= mark - 1e-12]
        out.append(hit[0][2] if hit else float("nan"))
    return out, max(r[2] for r in rows)


def main():
    ap = argparse.ArgumentParser(description="ngspice memory of whole-chip runs")
    ap.add_argument("--band", type=int, default=2, help="landing band (2 at tt, doc/runs/loop_tt.md)")
    ap.add_argument("--n", type=int, default=31)
    ap.add_argument("--ns", type=float, default=50.0, help="simulated time of each run")
    a = ap.parse_args()
    vdd = sr.corner()["vdd"]
    root = sr.run_dir("full_memory")
    t_end = a.ns * 1e-9
    nodes = loop.operating_point(a.band, 1, a.n, root / "op")
    held = sr.deck(loop.chip_deck(a.band, 1, a.n, nodes, vdd / 2, vdd / 2, loop.PREROLL_VECTORS),
                   "memory probe", sr.CELLS, pll_top=True, op_aid=True)

    # interactive, two alters in the pause
    rows_alter, wall_alter, place = session_case(held, root / "alter", a.n, True, t_end)

    # interactive, stop and resume only
    rows_plain, wall_plain, _ = session_case(held, root / "resume", a.n, False, t_end)

    # batch, only the measured vectors
    saved = loop.full_deck(a.band, 1, a.n, nodes, 0.0, place, t_end)
    rows_saved, wall_saved = batch_case(saved, root / "batch_saved")
    w = sr.read_raw(root / "batch_saved" / "chip.raw", loop.FULL_VECTORS)
    repeat = loop.check_repeat(place["fb_edges"], ms.crossings(w["time"], w["v(fb)"], vdd / 2, "rise"))

    # batch, every vector
    every = saved.replace(".save " + " ".join(loop.FULL_VECTORS) + "\n", "")
    if every == saved:
        raise sr.SimError("the .save line of the whole-transistor deck was not found")
    rows_all, wall_all = batch_case(every, root / "batch_all")
    raw = (root / "batch_all" / "chip.raw").read_bytes()
    count = int(raw[:raw.find(b"Binary:")].split(b"No. Variables:")[1].split()[0])

    print(f"# ngspice memory, corner {sr.corner()['name']}, band {a.band}, N = {a.n}, {a.ns:g} ns, "
          f"50 steps a VCO cycle; batch runs write their vectors to disk (-r), all-vector rawfile of {count} vectors")
    print("| case | " + " | ".join(f"RSS at {m * 1e9:.0f} ns (MB)" for m in MARKS) + " | peak (MB) | wall (s) |")
    print("|---" * (len(MARKS) + 3) + "|")
    for name, rows, wall in (("batch, every vector", rows_all, wall_all),
                             ("batch, measured vectors (.save)", rows_saved, wall_saved),
                             ("interactive, stop and resume", rows_plain, wall_plain),
                             ("interactive, two alters in the pause", rows_alter, wall_alter)):
        marks, peak = at_marks(rows)
        print(f"| {name} | " + " | ".join(f"{x:.0f}" for x in marks) + f" | {peak:.0f} | {wall:.0f} |")
    print(f"first FB edge of the batch run {repeat * 1e15:.0f} fs from the session's pre-roll")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"memory probe failed: {e}", file=sys.stderr)
        sys.exit(1)
