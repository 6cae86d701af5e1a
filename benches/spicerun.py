# ======================================================================================================================
# spicerun.py  ngspice decks, corners and runs for every bench
# ======================================================================================================================
"""Run ngspice decks for the project's benches.

Every bench script writes plain ngspice decks and hands them to `run`. Under `signoff`, the corner's model
header and the cells' netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; run stand-alone (make targets,
designing), the same header is written here from the corner or crossing named in $CORNER, at the vdd and
temperature of $SIGNOFF_VDD and $SIGNOFF_TEMP where they are set, and the netlist is spice/NAME.sp of the named
cells.

One ngspice a run folder, one thread a run (`set num_threads=1`); parallel runs go through `run_many`, whose
worker count comes from $BENCH_WORKERS (default: the machine's cores, 3 under signoff). Nothing is cached between runs.
A run whose ngspice exits non-zero, prints an error, or leaves a requested measure unset raises SimError.
"""
import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
MODELS = PDK + "/libs.tech/ngspice/models"
OSDI = PDK + "/libs.tech/ngspice/osdi"
STDCELL = PDK + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The corners of signoff/baztailpll.limits.toml, for stand-alone runs only.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings of the specification's ranges that the three corners leave out: stand-alone runs outside CI only.
# The bipolar models follow the MOS process. In ss_bcs and ff_wcs the passives go against the transistors, and in
# the two tt crossings the resistors go against the capacitors.
CROSSINGS = {
    "ss_cold":      dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low":   dict(process="ff", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs":       dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="wcs"),
    "ff_wcs":       dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="bcs"),
    "tt_rwcs_cbcs": dict(process="tt", vdd=1.20, temp=25,  res="wcs", cap="bcs", hbt="typ"),
    "tt_rbcs_cwcs": dict(process="tt", vdd=1.20, temp=25,  res="bcs", cap="wcs", hbt="typ"),
}

# Solver aid for a deck holding the divider chain (pll_top). At ff (-40 C) the TSPC cells' dynamic nodes have
# femtoamps of leakage as their only DC path, and gmin, source stepping and the transient operating point all
# fail. A 10 Gohm shunt on every node (0.1 nA at 1 V) defines them and moves no figure at tt (doc/runs/top_op_tt.md).
OP_AID = ".options rshunt=1e10"

CELLS = ["bias", "pfd", "cp", "lf", "vco", "coil", "cmlbuf", "div23_cml", "div23_tspc", "quadgen"]


class SimError(RuntimeError):
    """A simulation that failed: the bench must exit non-zero."""


def corner():
    """The point this run is at: name, process, passives, vdd, temperature, and `point`, the name of the folder
    and label that tell an `at` point from its corner. Under signoff the corner is $SIGNOFF_CORNER with
    $SIGNOFF_PROCESS, _VDD and _TEMP. Stand-alone it is the corner or crossing named in $CORNER, whose vdd and
    temperature $SIGNOFF_VDD and $SIGNOFF_TEMP may move, as signoff's `at` does."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    table = {**CORNERS, **CROSSINGS}
    if name not in table:
        raise SimError(f"unknown corner {name!r}: the project's corners are {sorted(CORNERS)}, "
                       f"its crossings {sorted(CROSSINGS)}")
    c = dict(table[name], name=name)
    try:
        if os.environ.get("SIGNOFF_VDD"):
            c["vdd"] = float(os.environ["SIGNOFF_VDD"])
        if os.environ.get("SIGNOFF_TEMP"):
            c["temp"] = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as e:
        raise SimError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {e}")
    if os.environ.get("SIGNOFF_PROCESS"):
        c["process"] = os.environ["SIGNOFF_PROCESS"]
    base = table[name]
    moved = abs(c["vdd"] - base["vdd"]) > 1e-9 or abs(c["temp"] - base["temp"]) > 1e-9
    c["point"] = f"{name}_{c['temp']:g}C_{c['vdd']:g}V" if moved else name
    return c


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ


def header_text():
    """Model libraries, temperature and vdd of the corner."""
    if under_signoff():
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = corner()
    p = c["process"]
    return "\n".join([
        f"* {c['point']} (stand-alone header, as signoff writes it)",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        ".option seed=1",
        f".temp {c['temp']:g}",
        f".param vdd={c['vdd']:g}",
        "",
    ])


def netlist_text(cells=CELLS):
    """The cells' subcircuits: signoff's netlist, or spice/NAME.sp stand-alone (with the kit's stdcells)."""
    parts = [f".include {STDCELL}"]  # pll_top's FBC inverters are kit cells
    if under_signoff():
        return "\n".join(parts + [Path(os.environ["SIGNOFF_NETLIST"]).read_text()])
    for c in cells:
        f = ROOT / "spice" / f"{c}.sp"
        if f.exists():
            parts.append(f.read_text())
    return "\n".join(parts) + "\n"


def netlist_kind(cell):
    """'extracted' where the run's netlist holds the cell as Magic extracted it, else 'schematic'."""
    if not under_signoff():
        return "schematic"
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "extracted" if re.search(rf"^\*\s*{cell}, extracted", text, re.M | re.I) else "schematic"


def run_dir(sub=""):
    """A folder for this bench's runs: $SIGNOFF_DIR under signoff, else build/bench/CORNER."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / corner()["point"])
    d = base / sub if sub else base
    d.mkdir(parents=True, exist_ok=True)
    return d


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

# errors that void a run; a "Warning: singular matrix" met while gmin or source stepping goes on is no error
# by itself (an op that then fails prints one of these)
_ERR = re.compile(r"^(Error|ERROR|(?!Warning).*\berror\b:|.*Timestep too small|.*doAnalyses:|.*simulation\(s\) aborted)",
                  re.M)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.M)


def printed_values(text):
    """Every `name = number` line of ngspice's output, as {name in lower case: value}."""
    return {k.lower(): float(v) for k, v in _MEAS.findall(text) if _is_float(v)}


# The bias block's inner nodes, set from its own operating point in every pll_top deck: without them the whole
# chip's point fails at ss_cold on the bias block's nodes (note loop-14).
BIAS_NODES = ("vn", "rl", "drep", "sw", "w2", "bt", "b1", "at", "a1", "vg", "x")
BIAS_PORTS = ("vbn", "vmid")   # pll_top's nets on the block's VBN_CML and VMID
_bias_point = {}


def bias_nodeset():
    """A .nodeset of the bias block inside pll_top (instance xtop.xbias) from the block's own operating point
    at this corner. Its current outputs are held by sources at fixed levels, which move only their own currents
    (IREF_CP sits at 0.83 V in pll_top at ss_cold, against 0.46 V here). One run a process and corner."""
    key = (header_text(), corner()["vdd"])
    if key not in _bias_point:
        vdd = corner()["vdd"]
        probes = [f"v(xb.{n})" for n in BIAS_NODES] + [f"v({n})" for n in BIAS_PORTS]
        names = [f"bias_{n}" for n in BIAS_NODES + BIAS_PORTS]
        lets = [f"let {name} = {probe}" for name, probe in zip(names, probes)]
        body = "\n".join([f"Vdd vdd 0 {vdd}", "Xb vdd 0 icp ivco vbn vmid bias",
                          f"Vicp icp 0 {0.4 * vdd:.4f}", f"Vivco ivco 0 {0.5 * vdd:.4f}",
                          ".control", "op", *lets, "print " + " ".join(names), ".endc"])
        text = "\n".join(["* bias block alone for the pll_top nodeset", header_text(), netlist_text(["bias"]),
                          body, ".end"]) + "\n"
        vals = run(text, run_dir("bias_nodeset"), "bias", expect=names)
        _bias_point[key] = {n: vals[f"bias_{n}"] for n in BIAS_NODES + BIAS_PORTS}
    point = _bias_point[key]
    sets = [f"v(xtop.xbias.{n})={point[n]:.4f}" for n in BIAS_NODES] + [f"v(xtop.{n})={point[n]:.4f}"
                                                                       for n in BIAS_PORTS]
    return ".nodeset " + "\n+ ".join(" ".join(sets[k:k + 4]) for k in range(0, len(sets), 4))


def deck(body, title="baztailpll bench", cells=CELLS, pll_top=False, op_aid=False):
    """A whole deck: title, corner header, cells, optionally spice/pll_top.sp (with the bias block's nodeset
    where the body sets no nodes), then the body. op_aid: add OP_AID before the body."""
    parts = [f"* {title}", header_text(), netlist_text(cells)]
    if pll_top:
        parts.append((ROOT / "spice" / "pll_top.sp").read_text())
        if ".nodeset" not in body:          # a body that sets its nodes from the chip's own point keeps them
            parts.append(bias_nodeset())
    if op_aid:
        parts.append(OP_AID)
    parts.append(body)
    if not body.rstrip().endswith(".end"):
        parts.append(".end")
    return "\n".join(parts) + "\n"


def joined_log(out, err):
    """One log of a batch run: ngspice's stdout (the printed figures), then its stderr apart, so that a note
    written unbuffered to stderr never splits a figure printed to the buffered stdout."""
    return out + ("\n---- stderr\n" + err if err else "")


def run(text, folder, name="run", expect=()):
    """Run one deck in its own folder. Returns the log's 'name = value' pairs as floats.

    expect: names of measures that must be present (a failed .meas keeps no value: it is an error here).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True)
    log.write_text(joined_log(p.stdout, p.stderr))
    if p.returncode != 0:
        raise SimError(f"ngspice exited {p.returncode} in {folder}/{name}.sp; see {log}")
    bad = [m.group(0) for m in _ERR.finditer(p.stdout + "\n" + p.stderr)
           if "measure" not in m.group(0).lower() or "failed" in m.group(0).lower()]
    if bad:
        raise SimError(f"ngspice reported an error in {folder}/{name}.sp: {bad[0].strip()}; see {log}")
    vals = printed_values(p.stdout)
    missing = [e for e in expect if e.lower() not in vals]
    if missing:
        raise SimError(f"measure(s) {missing} gave no value in {folder}/{name}.sp; see {log}")
    return vals


def workers():
    """Parallel ngspice runs of one bench: $BENCH_WORKERS, else all cores stand-alone, and 3 under signoff,
    which runs every bench at every corner side by side already."""
    default = 3 if under_signoff() else (os.cpu_count() or 1)
    return max(1, int(os.environ.get("BENCH_WORKERS", default)))


def run_many(jobs):
    """jobs: list of (text, folder, name, expect). Runs them in parallel, one ngspice a folder."""
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        futs = [ex.submit(run, *j) for j in jobs]
        return [f.result() for f in futs]


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: {'time': array, name: array}."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"waveform file {path} is empty or cut short")
    cols = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise SimError(f"waveform file {path} has an unparsed line: {e}")
    if data.ndim != 2 or data.shape[1] != len(cols):
        raise SimError(f"waveform file {path}: {data.shape} does not match its {len(cols)} columns")
    out = {"time": data[:, 0]}
    for i, c in enumerate(cols[1:], start=1):
        out[c.lower()] = data[:, i]
    for n in names:
        if n.lower() not in out:
            raise SimError(f"waveform file {path} has no column {n}")
    return out


def read_raw(path, names):
    """Read a real binary rawfile of one transient: {'time': array, name: array}. The point count comes from the
    file's size, because a run that ended early leaves the header's count unset."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"rawfile {path} is missing")
    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise SimError(f"rawfile {path} is not a binary rawfile")
    header = data[:start].decode(errors="replace")
    m = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    if not m or "Variables:\n" not in header or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise SimError(f"rawfile {path}: no real variables in its header")
    count = int(m.group(1))
    rows = header.split("Variables:\n", 1)[1].strip().splitlines()[:count]
    cols = [r.split()[1].lower() for r in rows]
    body = data[start + len(b"Binary:\n"):]
    points = len(body) // (8 * count)
    if points < 2:
        raise SimError(f"rawfile {path} holds {points} points")
    values = np.frombuffer(body[:points * 8 * count], dtype="<f8").reshape(points, count)
    out = {"time": values[:, 0]}
    for i, c in enumerate(cols[1:], start=1):
        out[c] = values[:, i]
        if not c.startswith(("v(", "i(")):
            out[f"v({c})"] = values[:, i]
    for n in names:
        if n.lower() not in out:
            raise SimError(f"rawfile {path} has no vector {n} (it holds {cols})")
    return out


# Bench part shared by the benches that clock CML blocks without the bias block (divider, quad): a unit CML
# tail (W = 2 um, L = 0.5 um) held at 100 uA with its drain at 0.3 V, the convention the bias block's replica
# holds. The loop (gain 100, 1 nF on the drain) crosses over near 8 MHz, far below the clock, so it only sets DC.
VBN_REPLICA = "\n".join([
    "Ibn vdd nrep dc 100u",
    "XMbn nrep vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "Vrep3 rep3 0 0.3",
    "Cnrep nrep 0 1n",
    "Ebn ebn 0 nrep rep3 100",
    "Rbn ebn vbn 1k",
    "Cbn vbn 0 1p"])


# ---------------------------------------------------------------- run cost ledger
LEDGER = []
_LEDGER_LOCK = threading.Lock()


def charge(kind, cpu_s, wall_s, sim_s=0.0):
    """Book one run's cost: core-seconds, wall seconds and simulated seconds under a kind of run."""
    with _LEDGER_LOCK:
        LEDGER.append(dict(kind=kind, cpu_s=float(cpu_s), wall_s=float(wall_s), sim_s=float(sim_s)))


def ledger_by_kind():
    """{kind: {'runs', 'cpu_s', 'wall_s', 'sim_s'}} summed over the runs booked so far."""
    out = {}
    with _LEDGER_LOCK:
        for e in LEDGER:
            k = out.setdefault(e["kind"], dict(runs=0, cpu_s=0.0, wall_s=0.0, sim_s=0.0))
            k["runs"] += 1
            for key in ("cpu_s", "wall_s", "sim_s"):
                k[key] += e[key]
    return out


def children_cpu():
    """Core-seconds used so far by this process's finished child processes."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _errors(text):
    """Error lines of an ngspice log, as run() judges them; a transient paused by `stop` is no error."""
    bad = []
    for line in text.splitlines():
        m = _ERR.match(line)
        if not m or "pause requested" in line:
            continue
        if "measure" not in m.group(0).lower() or "failed" in m.group(0).lower():
            bad.append(line.strip())
    return bad


def run_timed(text, folder, name="run", expect=(), kind="run", sim_s=0.0, raw=None):
    """run() that also books the ngspice process's own core-seconds in the ledger. raw: a file name in the
    folder, where ngspice writes the saved vectors as it runs (`-r`) instead of holding them in memory."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    t0 = time.time()
    err_path = folder / f"{name}.stderr"
    with open(err_path, "w") as err_file:
        command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [f"{name}.sp"]
        p = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=err_file, text=True)
        out = p.stdout.read()
        _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    charge(kind, usage.ru_utime + usage.ru_stime, time.time() - t0, sim_s)
    err = err_path.read_text()
    err_path.unlink()
    log.write_text(joined_log(out, err))
    if p.returncode != 0:
        raise SimError(f"ngspice exited {p.returncode} in {folder}/{name}.sp; see {log}")
    bad = _errors(out + "\n" + err)
    if bad:
        raise SimError(f"ngspice reported an error in {folder}/{name}.sp: {bad[0]}; see {log}")
    vals = printed_values(out)
    missing = [e for e in expect if e.lower() not in vals]
    if missing:
        raise SimError(f"measure(s) {missing} gave no value in {folder}/{name}.sp; see {log}")
    return vals


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def without_stop_report(text):
    """A log with the doAnalyses line that directly follows a met `stop` condition taken out."""
    return re.sub(r"(condition met:[^\n]*\n)doAnalyses:[^\n]*\n", r"\1", text)


# ---------------------------------------------------------------- interactive runs
_PROMPT = re.compile(r"^\s*ngspice \d+ -> ")


def first_tran(session, t_stop, tran, vectors):
    """Session.tran_until for a session's first transient, keeping only `vectors`. tran_until clears the last
    stop with `delete all`, which also drops the deck's .save lines, so that the plot would hold every node at
    every time point (note loop-12). The save is given again after it, before the plot is made."""
    session.cmd("delete all")
    session.cmd("save " + " ".join(vectors))
    session.cmd(f"stop when time > {t_stop:.12g}")
    out = session.cmd(tran, paused=True)
    if "condition met" not in out or session.now() < t_stop - 1e-12:
        raise SimError(f"transient in {session.folder} did not reach {t_stop:.4g} s; see {session.log_path}")
    session.sim_s = max(session.sim_s, t_stop)


class Session:
    """One ngspice in pipe mode, in its own folder, taking commands one at a time.

    A bench can stop a transient (`stop when time > T`), read the samples so far with fetch(), alter sources
    and resume. Every command's output is logged and checked as run() checks a batch run. close() books the
    process's core-seconds under `kind`."""

    def __init__(self, text, folder, name="run", kind="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
        (self.folder / f"{name}.sp").write_text(text)
        self.name = name
        self.kind = kind
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.count = 0
        self.done = 0
        self.sim_s = 0.0
        self.t0 = time.time()
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("set wr_singlescale")
        self.cmd("set wr_vecnames")

    def cmd(self, line, paused=False):
        """Send one command and return its output; an error in it raises SimError. paused: the command may end
        in a `stop`, whose report can carry a stale message of the operating point's gmin stepping (an ngspice
        quirk): a doAnalyses line right after 'condition met' is then no error."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.proc.stdin.write(f"{line}\necho {marker}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimError(f"ngspice in {self.folder} has ended; see {self.log_path}")
        out = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self.log.write("".join(out))
                self.log.flush()
                raise SimError(f"ngspice in {self.folder} ended during '{line}'; see {self.log_path}")
            if ln.strip() == marker:
                break
            if not _PROMPT.match(ln):
                out.append(ln)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = _errors(without_stop_report(text) if paused else text)
        if bad:
            raise SimError(f"ngspice reported an error in {self.folder}/{self.name}.sp at '{line}': {bad[0]}; "
                           f"see {self.log_path}")
        return text

    def tran_until(self, t_stop, tran=None):
        """Start (tran = 'tran ...' command) or resume a transient and run it to just past t_stop."""
        self.cmd("delete all")
        self.cmd(f"stop when time > {t_stop:.12g}")
        out = self.cmd(tran if tran else "resume", paused=True)
        if "condition met" not in out or self.now() < t_stop - 1e-12:
            raise SimError(f"transient in {self.folder} did not reach {t_stop:.4g} s; see {self.log_path}")
        self.sim_s = max(self.sim_s, t_stop)
        return out

    def now(self):
        """Time reached by the stopped transient."""
        m = re.search(r"=\s*([-+0-9.eE]+)", self.cmd("print time[length(time)-1]"))
        if not m:
            raise SimError(f"no time vector in {self.folder}; see {self.log_path}")
        return float(m.group(1))

    def fetch(self, vectors):
        """Samples of `vectors` since the last fetch (the last sample of that one repeated), as read_wrdata
        gives them: {'time': ..., vector: ...}."""
        plot = self.cmd("echo $curplot").strip().splitlines()[-1].strip()
        self.cmd("let fetch_last = length(time) - 1")
        first = max(0, self.done - 1)
        names = [f"col{i}" for i in range(len(vectors))]
        self.cmd("setplot new")
        scratch = self.cmd("echo $curplot").strip().splitlines()[-1].strip()
        self.cmd(f"let sample_time = {plot}.time[{first}, {plot}.fetch_last]")
        for col, vec in zip(names, vectors):
            self.cmd(f"let {col} = {plot}.{vec}[{first}, {plot}.fetch_last]")
        self.cmd("setscale sample_time")
        path = self.folder / "fetch.txt"
        self.cmd(f"wrdata {path.name} {' '.join(names)}")
        self.cmd(f"setplot {plot}")
        self.cmd(f"destroy {scratch}")
        w = read_wrdata(path, names)
        self.done = first + len(w["time"])
        return {"time": w["time"], **{vec.lower(): w[col] for col, vec in zip(names, vectors)}}

    def close(self):
        """Quit ngspice and book its core-seconds."""
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
        rest = self.proc.stdout.read()
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.log.write(rest)
        self.log.close()
        charge(self.kind, usage.ru_utime + usage.ru_stime, time.time() - self.t0, self.sim_s)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
