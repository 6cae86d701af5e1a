#!/usr/bin/env python3
# ======================================================================================================================
# lock.py  Event-driven phase-domain model of the loop
# ======================================================================================================================
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
REQUIRED = {
    "corner": (), "source": (), "fref_hz": (), "vdd_v": (), "vmid_v": (), "window_v": (),
    "vco": ("vtune_v", "f_hz"),
    "divider": ("ratio_ok", "n_measured"),
    "pump": ("icp_code", "vcp_v", "up_a", "dn_a", "charge_v", "charge_c"),
    "pfd": ("reset_s", "delay_s"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "c_vtune_f"),
    "vforce": ("v_th_v", "r_th_ohm"),
}
TAILS = ("filter", "fallback")

# Divider edges (FBC lead in VCO cycles)
FBC_LEAD_CYCLES = 14
FBC_HIGH_S = 2.0e-9
FB_HIGH_S = 0.4e-9

# Lock: edge error bound and how long it must hold
LOCK_ERROR_S = 25e-12

# Integration step while the pump drives VCP
PUMP_STEP_S = 0.5e-9
QUIET_STEP_S = 2.0e-9


class BlockError(ValueError):
    """Block figures that are missing, garbled or inconsistent."""


def _grid(values, name, length=None, increasing=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BlockError(f"{name}: not a list of numbers, got {values!r}") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise BlockError(f"{name}: needs at least two finite numbers, got {values!r}")
    if length is not None and array.size != length:
        raise BlockError(f"{name}: {array.size} values for a grid of {length}")
    if increasing and np.any(np.diff(array) <= 0):
        raise BlockError(f"{name}: must increase")
    return array


def check_blocks(blocks):
    """Validate block figures in the shared format; return them with arrays in place of lists."""
    for key, inner in REQUIRED.items():
        if key not in blocks:
            raise BlockError(f"block figures: missing key {key!r}")
        for sub in inner:
            if sub not in blocks[key]:
                raise BlockError(f"block figures: missing key {key}.{sub}")

    # A band that was not measured is a null row and reads as NaN until it is asked for
    vco = blocks["vco"]
    vtune = _grid(vco["vtune_v"], "vco.vtune_v", increasing=True)
    tables = {}
    for tail in TAILS:
        if tail not in vco["f_hz"]:
            raise BlockError(f"block figures: missing key vco.f_hz.{tail}")
        bands = vco["f_hz"][tail]
        if not isinstance(bands, list) or len(bands) != 8:
            raise BlockError(f"vco.f_hz.{tail}: expected a list of 8 bands, got {bands!r}")
        table = np.full((8, vtune.size), np.nan)
        for band, row in enumerate(bands):
            if row is not None:
                table[band] = _grid(row, f"vco.f_hz.{tail}[{band}]", vtune.size, increasing=True)
        measured = table[~np.isnan(table[:, 0]), vtune.size // 2]
        if np.any(np.diff(measured) >= 0):
            raise BlockError(f"vco.f_hz.{tail}: a higher band code must be a lower frequency")
        tables[tail] = table
    if all(np.all(np.isnan(table)) for table in tables.values()):
        raise BlockError("vco.f_hz: no band was measured in either mode")

    pump = blocks["pump"]
    vcp = _grid(pump["vcp_v"], "pump.vcp_v", increasing=True)
    up = _grid(pump["up_a"], "pump.up_a", vcp.size)
    dn = _grid(pump["dn_a"], "pump.dn_a", vcp.size)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BlockError("pump currents must be positive magnitudes")
    charge_v = _grid(pump["charge_v"], "pump.charge_v", 3, increasing=True)
    charge_c = _grid(pump["charge_c"], "pump.charge_c", 3)

    lf = blocks["filter"]
    cv = lf["c_vtune_f"]
    if "vtune_v" not in cv or "c_f" not in cv:
        raise BlockError("block figures: filter.c_vtune_f needs vtune_v and c_f")
    c_vtune_v = _grid(cv["vtune_v"], "filter.c_vtune_f.vtune_v", increasing=True)
    c_vtune_f = _grid(cv["c_f"], "filter.c_vtune_f.c_f", c_vtune_v.size)
    if np.any(c_vtune_f < 0):
        raise BlockError("filter.c_vtune_f.c_f: a capacitance can't be negative")

    scalars = {
        "fref_hz": blocks["fref_hz"], "vdd_v": blocks["vdd_v"], "vmid_v": blocks["vmid_v"],
        "reset_s": blocks["pfd"]["reset_s"], "delay_s": blocks["pfd"]["delay_s"],
        "r1_ohm": lf["r1_ohm"], "c1_f": lf["c1_f"], "c2_f": lf["c2_f"], "r3_ohm": lf["r3_ohm"],
        "c3_f": lf["c3_f"], "v_th_v": blocks["vforce"]["v_th_v"], "r_th_ohm": blocks["vforce"]["r_th_ohm"],
    }
    for name, value in scalars.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"block figures: {name} must be a number, got {value!r}")
    for name in ("fref_hz", "vdd_v", "vmid_v", "reset_s", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f",
                 "r_th_ohm"):
        if scalars[name] <= 0:
            raise BlockError(f"block figures: {name} must be positive")
    if scalars["delay_s"] < 0:
        raise BlockError("block figures: pfd.delay_s must not be negative")

    window = _grid(blocks["window_v"], "window_v", 2, increasing=True)
    if blocks["divider"]["ratio_ok"] is not True:
        raise BlockError("divider: ratio_ok is not true, the divider does not divide right")

    # Beyond the measured window the pump's output devices leave saturation, so each current
    # is taken to fall linearly to zero at its own rail.
    rails = dict(up_rail_v=np.append(vcp, scalars["vdd_v"]), up_rail_a=np.append(up, 0.0),
                 dn_rail_v=np.insert(vcp, 0, 0.0), dn_rail_a=np.insert(dn, 0, 0.0))

    return dict(
        corner=blocks["corner"], source=blocks["source"], **scalars, window_v=window, vtune_v=vtune,
        f_hz=tables, icp_code=int(pump["icp_code"]), pump_vcp_v=vcp, up_a=up, dn_a=dn,
        charge_v=charge_v, charge_c=charge_c, c_vtune_v=c_vtune_v, c_vtune_f=c_vtune_f,
        **rails,
    )


def load_blocks(path):
    """Read and check a block-figures JSON file."""
    text = Path(path).read_text()
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON ({error})") from None
    return check_blocks(blocks)


def _checked(params):
    return params if "f_hz" in params and isinstance(params["f_hz"], dict) and "pump_vcp_v" in params \
        else check_blocks(params)


# ------------------------------------------------------------------------------
# Filter: R1-C1 || C2 at VCP, R3 to VTUNE with C3 + C(VTUNE)
# ------------------------------------------------------------------------------
class Filter:
    """C dx/dt = -G x + J, x = [V(C1), VCP, VTUNE], solved exactly for a constant J."""

    def __init__(self, p, v_start):
        self.p = p
        self.x = np.full(3, float(v_start))
        self._key = None

    def c_vtune(self, vtune):
        return self.p["c3_f"] + np.interp(vtune, self.p["c_vtune_v"], self.p["c_vtune_f"])

    def _modes(self, forced):
        c_tune = self.c_vtune(self.x[2])
        key = (forced, round(c_tune * 1e16))
        if key == self._key:
            return
        p = self.p
        g1, g3 = 1 / p["r1_ohm"], 1 / p["r3_ohm"]
        g_th = 1 / p["r_th_ohm"] if forced else 0.0
        conductance = np.array([[g1, -g1, 0.0],
                                [-g1, g1 + g3 + g_th, -g3],
                                [0.0, -g3, g3]])
        root_c = np.sqrt([p["c1_f"], p["c2_f"], c_tune])

        # A = -C^-1 G is similar to a symmetric matrix, so its modes are real
        symmetric = -conductance / np.outer(root_c, root_c)
        rates, vectors = np.linalg.eigh(symmetric)
        self._key = key
        self._rates = rates
        self._to_modes = vectors.T * root_c
        self._from_modes = vectors / root_c[:, None]
        self._inverse_c = 1 / root_c**2
        self._g_th = g_th

    def solve(self, dt, current, forced):
        """State after dt with the pump current into VCP held constant, and the mean VTUNE over
        that time (what the VCO's phase integrates)."""
        self._modes(forced)
        drive = np.array([0.0, current + self._g_th * self.p["v_th_v"], 0.0]) * self._inverse_c
        modes = self._to_modes @ self.x
        forcing = self._to_modes @ drive
        rate_dt = self._rates * dt

        # per-mode growth, its integral and its double integral over dt
        series = np.abs(rate_dt) < 1e-4
        safe = np.where(series, 1.0, rate_dt)
        growth = np.where(series, dt * (1 + rate_dt / 2 + rate_dt**2 / 6), np.expm1(rate_dt) / safe * dt)
        ramp = np.where(series, dt * dt * (0.5 + rate_dt / 6 + rate_dt**2 / 24),
                        (growth - dt) / np.where(series, 1.0, self._rates))
        x_end = self._from_modes @ (np.exp(rate_dt) * modes + growth * forcing)
        mean = self._from_modes @ (growth * modes + ramp * forcing) / dt
        return x_end, float(mean[2])

    def advance(self, dt, current, forced):
        self.x = self.solve(dt, current, forced)[0]

    @property
    def charge(self):
        """Charge on the three nodes; the VCO's share is the integral of C(VTUNE) from 0 V."""
        volts = np.linspace(0.0, self.x[2], 201)
        loads = np.interp(volts, self.p["c_vtune_v"], self.p["c_vtune_f"])
        vco = float(np.sum(0.5 * (loads[1:] + loads[:-1]) * np.diff(volts)))
        return self.p["c1_f"] * self.x[0] + self.p["c2_f"] * self.x[1] + self.p["c3_f"] * self.x[2] + vco


# ------------------------------------------------------------------------------
# Pump, PFD overlap and VCO curves
# ------------------------------------------------------------------------------
def pump_currents(p, vcp, icp):
    """UP and DN magnitudes at VCP."""
    scale = (icp + 1) / (p["icp_code"] + 1)
    up = np.interp(vcp, p["up_rail_v"], p["up_rail_a"])
    dn = np.interp(vcp, p["dn_rail_v"], p["dn_rail_a"])
    return float(up) * scale, float(dn) * scale


def static_charge(p, vcp, icp):
    """Net pump charge of one zero-error cycle (the UP/DN overlap), + charges VCP up."""
    scale = (icp + 1) / (p["icp_code"] + 1)
    return float(np.interp(vcp, p["charge_v"], p["charge_c"])) * scale


def measured(p, tail, band):
    """True where the block figures hold f(VTUNE) of this band and mode."""
    return 0 <= band < 8 and not np.isnan(p["f_hz"][tail][band][0])


def require_band(p, tail, band):
    if not measured(p, tail, band):
        raise BlockError(f"vco.f_hz.{tail}[{band}]: band {band} was not measured in {tail} mode")


def require_every_band(p):
    missing = [f"{tail}[{band}]" for tail in TAILS for band in range(8) if not measured(p, tail, band)]
    if missing:
        raise BlockError(f"vco.f_hz: band search needs every band, not measured: {' '.join(missing)}")


def vco_frequency(p, tail, band, vtune):
    """f(band, VTUNE) by linear interpolation, held at the grid ends."""
    require_band(p, tail, band)
    return float(np.interp(vtune, p["vtune_v"], p["f_hz"][tail][band]))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
@dataclass
class Controls:
    """The logic's outputs to the analog side."""
    p: int = 15
    band: int = 0
    icp: int = 1
    tail_en: int = 1
    cp_en: int = 0
    vforce: int = 1

    @property
    def n(self):
        return 16 + self.p

    @property
    def tail(self):
        return "filter" if self.tail_en else "fallback"


@dataclass
class Period:
    """What one reference period produced."""
    t_ref: float
    vcp: float
    vtune: float
    vwin: int
    fb: list = field(default_factory=list)
    fbc: list = field(default_factory=list)


class Loop:
    """Pump charge into the filter, VCO phase from f(band, VTUNE), divider edges and the tri-state
    PFD, advanced one reference period a call."""

    def __init__(self, params, t0=0.0, v_start=0.0):
        self.p = _checked(params)
        self.period = 1 / self.p["fref_hz"]
        self.filter = Filter(self.p, v_start)
        self.controls = Controls()
        self.t = t0
        self.phase = 0.0
        self.fb_target = None
        self.fbc_pending = True
        self.up = self.dn = False
        self.overlap_end = None
        self.events = []
        self.fb_edges = []

        # conditions the bench imposes on the analog side
        self.f_offset_hz = 0.0
        self.vtune_stuck = None
        self.divider_running = True

    # ---- state ---------------------------------------------------------------
    @property
    def vcp(self):
        return float(self.filter.x[1])

    @property
    def vtune(self):
        return float(self.filter.x[2])

    def frequency(self, vtune=None):
        v = self.vtune if vtune is None else vtune
        if self.vtune_stuck is not None:
            v = self.vtune_stuck
        c = self.controls
        return vco_frequency(self.p, c.tail, c.band, v) + self.f_offset_hz

    def vwin(self):
        low, high = self.p["window_v"]
        return int(not low <= self.vcp <= high)

    def pump_current(self):
        c = self.controls
        if not c.cp_en:
            return 0.0
        up, dn = pump_currents(self.p, self.vcp, c.icp)
        if self.up and self.dn:
            return static_charge(self.p, self.vcp, c.icp) / self.p["reset_s"]
        if self.up:
            return up
        if self.dn:
            return -dn
        return 0.0

    # ---- PFD -----------------------------------------------------------------
    def _pfd(self, kind, t):
        if kind == "ref":
            self.up = True
        elif kind == "fb":
            self.dn = True
        elif kind == "reset":
            self.up = self.dn = False
            self.overlap_end = None
            return
        if self.up and self.dn and self.overlap_end is None:
            self.overlap_end = t + self.p["reset_s"]
            self.events.append((self.overlap_end, "reset"))

    # ---- divider -------------------------------------------------------------
    def _arm_divider(self):
        if self.fb_target is None:
            self.fb_target = self.phase + self.controls.n
            self.fbc_pending = True

    def stop_divider(self):
        self.divider_running = False

    def _next_threshold(self):
        if not self.divider_running:
            return None, None
        if self.fbc_pending:
            return self.fb_target - FBC_LEAD_CYCLES, "fbc"
        return self.fb_target, "fb"

    def _crossing(self, period):
        kind = self._next_threshold()[1]
        if kind == "fbc":
            period.fbc.append(self.t)
            self.fbc_pending = False
            return
        period.fb.append(self.t)
        self.fb_edges.append(self.t)
        self.events.append((self.t + self.p["delay_s"], "fb"))

        # count phase from this edge, so that it stays small and exact
        self.phase -= self.fb_target
        self.fb_target = float(self.controls.n)
        self.fbc_pending = True

    # ---- integration ---------------------------------------------------------
    def _advance(self, t_stop, period):
        """Integrate to t_stop; stop early, and return True, where the VCO phase reaches a
        divider threshold."""
        forced = bool(self.controls.vforce)
        while self.t < t_stop:
            current = self.pump_current()
            dt = min(t_stop - self.t, PUMP_STEP_S if current else QUIET_STEP_S)
            x_end, mean = self.filter.solve(dt, current, forced)
            gained = dt * self.frequency(mean)
            threshold = self._next_threshold()[0]
            if threshold is None or self.phase + gained < threshold:
                self.filter.x = x_end
                self.phase += gained
                self.t = t_stop if dt == t_stop - self.t else self.t + dt
                continue

            # Newton on the phase, whose slope is f(VTUNE) at the trial time
            need = threshold - self.phase
            hit = need / self.frequency()
            for _ in range(6):
                hit = min(max(hit, 0.0), dt)
                x_hit, mean = self.filter.solve(hit, current, forced) if hit > 0 else (self.filter.x, self.vtune)
                residual = hit * self.frequency(mean) - need
                if abs(residual) < 1e-7:
                    break
                hit -= residual / self.frequency(x_hit[2])
            else:
                raise RuntimeError(f"divider edge not found within {dt:.3g} s at t = {self.t:.6g} s")
            self.filter.x = x_hit
            self.phase = threshold
            self.t += hit
            self._crossing(period)
            return True
        return False

    def run_until(self, t_end, period):
        """Advance to t_end, applying PFD events in time order; events at t_end wait."""
        while True:
            self.events.sort()
            pending = self.events and self.events[0][0] < t_end
            t_target = self.events[0][0] if pending else t_end
            if self._advance(t_target, period):
                continue
            if not pending:
                self.t = t_end
                return
            when, kind = self.events.pop(0)
            self._pfd(kind, when)

    def step(self, controls=None):
        """One reference period from the REF edge at self.t; controls hold through it."""
        if controls is not None:
            self.controls = controls
        self._arm_divider()
        period = Period(t_ref=self.t, vcp=self.vcp, vtune=self.vtune, vwin=self.vwin())
        self.events.append((self.t + self.p["delay_s"], "ref"))
        self.run_until(self.t + self.period, period)
        return period

    def edge_error(self, t_ref):
        """FB edge nearest the REF edge at t_ref, less t_ref (FB late is positive); None if none."""
        near = [t - t_ref for t in self.fb_edges if abs(t - t_ref) < self.period / 2]
        self.fb_edges = [t for t in self.fb_edges if t > t_ref - self.period]
        if not near:
            return None
        return min(near, key=abs)

    # ---- start from release -------------------------------------------------
    def release(self, controls, vtune0, phase_error_s, v_c1=None):
        """Loop just released by VFORCE: VCP and VTUNE at vtune0, C1 at v_c1 (vtune0 if None), the VCO at
        its own f(band, vtune0), and the next FB edge phase_error_s from the REF edge at self.t."""
        if not abs(phase_error_s) < self.period / 2:
            raise ValueError(f"phase error {phase_error_s:.4g} s is not within half a reference period")
        self.controls = controls
        self.filter.x = np.full(3, float(vtune0))
        if v_c1 is not None:
            if not math.isfinite(v_c1):
                raise ValueError(f"C1 voltage {v_c1!r} is not a number")
            self.filter.x[0] = float(v_c1)
        f_start = self.frequency(vtune0)

        # pre-roll half a period so that an early FB edge lands before its REF edge
        t_ref = self.t
        self.t = t_ref - self.period / 2
        self.fb_target = f_start * (phase_error_s + self.period / 2)
        self.phase = 0.0
        self.fbc_pending = self.fb_target > FBC_LEAD_CYCLES
        self.run_until(t_ref, Period(t_ref=self.t, vcp=self.vcp, vtune=self.vtune, vwin=self.vwin()))


def static_phase_error(params, vcp, icp=None):
    """FB-minus-REF error that cancels the static charge per cycle at VCP."""
    p = _checked(params)
    code = p["icp_code"] if icp is None else icp
    charge = static_charge(p, vcp, code)
    up, dn = pump_currents(p, vcp, code)
    return -charge / up if charge <= 0 else -charge / dn


def settled_at(times, locked, errors, hold_edges, limit_s=LOCK_ERROR_S):
    """Time of the first REF edge of the final unbroken run in which the lock flag is up and the
    edge error is within limit_s, if that run lasts hold_edges; None if it does not."""
    if not len(times) == len(locked) == len(errors):
        raise ValueError("times, lock flags and errors differ in length")
    good = 0
    for flag, error in zip(reversed(locked), reversed(errors)):
        if flag not in (0, 1) or (error is not None and not math.isfinite(error)):
            raise ValueError(f"garbled edge record: locked {flag!r}, error {error!r}")
        if not flag or error is None or abs(error) > limit_s:
            break
        good += 1
    if good < hold_edges:
        return None
    return times[len(times) - good]


# ------------------------------------------------------------------------------
# Caller (c): phase step from release
# ------------------------------------------------------------------------------
def step_response(params, tail, n, band, vtune0, phase_step_s, edges, v_c1=None):
    """FB-minus-REF edge error (s, FB late positive) at each of `edges` REF edges from release, as the loop
    bench's settling run starts: band fixed, pump on, VFORCE off, VCP and VTUNE at vtune0, C1 at v_c1
    (vtune0 if None), the VCO at its own f(band, vtune0) and the first FB edge phase_step_s from the first
    REF edge."""
    if tail not in TAILS:
        raise ValueError(f"tail must be one of {TAILS}, got {tail!r}")
    if not 16 <= n <= 31:
        raise ValueError(f"N must be 16..31, got {n}")
    p = _checked(params)
    require_band(p, tail, band)
    loop = Loop(p)
    controls = Controls(p=n - 16, band=band, icp=p["icp_code"], tail_en=int(tail == "filter"),
                        cp_en=1, vforce=0)
    loop.release(controls, vtune0, phase_step_s, v_c1)
    errors = np.empty(edges)
    for k in range(edges):
        t_ref = loop.t
        loop.step()
        error = loop.edge_error(t_ref)
        if error is None:
            raise RuntimeError(f"no FB edge within half a period of REF edge {k}")
        errors[k] = error
    return errors


# ------------------------------------------------------------------------------
# Caller (b): lock time with the RTL
# ------------------------------------------------------------------------------
def lock_times(blocks_path, work=None, plot=None):
    """Lock time (us) in filter mode at N = 31 and fallback at N = 30, from reset release with
    preset codes, band search included, pll_ctrl in Icarus. Raises if either can't be measured."""
    params = load_blocks(blocks_path)
    require_every_band(params)
    sys.path.insert(0, str(ROOT / "tb"))
    import cocotb_run
    folder = cocotb_run.work_folder(work, "lock").resolve()
    trace = folder / "trace"
    trace.mkdir(parents=True, exist_ok=True)
    for stale in trace.glob("*.json"):
        stale.unlink()
    os.environ["LOGIC_TRACE"] = str(trace)
    cases = [f"lock_time_{mode}" for mode in TAILS]
    results = cocotb_run.run(cases, blocks=Path(blocks_path).resolve(), work=folder, name="lock")
    times = {}
    for mode in TAILS:
        record = (results[f"lock_time_{mode}"]["figures"] or {}).get("lock_us")
        if record is None:
            raise RuntimeError(f"lock time in {mode} mode was not measured")
        times[mode] = record
    if plot:
        traces = {}
        for mode in TAILS:
            path = trace / f"lock_time_{mode}.json"
            if not path.exists():
                raise RuntimeError(f"the {mode} case left no trace in {trace}")
            traces[mode] = json.loads(path.read_text())
        plot_lock(traces, times, params, plot)
    return times


def plot_lock(traces, times, params, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 2, figsize=(10, 6.5), sharex="col")
    for column, mode in enumerate(TAILS):
        rows = traces[mode]["rows"]
        t0 = traces[mode]["t_release"]
        t = np.array([row["t"] - t0 for row in rows]) * 1e6
        error = np.array([np.nan if row["error"] is None else row["error"] for row in rows]) * 1e12
        closed = np.array([row["cp_en"] for row in rows]) == 1
        locked = np.array([row["locked"] for row in rows]) == 1
        t_closed = t[np.argmax(closed)] if closed.any() else None
        t_flag = t[np.argmax(locked)] if locked.any() else None

        n = 31 if mode == "filter" else 30
        axes[0, column].set_title(f"{mode}, N = {n}: lock time {times[mode]:.2f} us", fontsize=9)
        axes[0, column].axhspan(*params["window_v"], color="0.93", zorder=0)
        axes[0, column].plot(t, [row["vtune"] for row in rows], lw=0.8, label="VTUNE")
        axes[0, column].plot(t, [row["vcp"] for row in rows], lw=0.6, label="VCP")
        axes[0, column].set_ylabel("V")
        axes[0, column].legend(fontsize=7, loc="lower right")

        axes[1, column].step(t, [row["band"] for row in rows], where="post", lw=0.8)
        axes[1, column].set_ylabel("band code")
        axes[1, column].set_ylim(-0.5, 7.5)

        axes[2, column].plot(t[closed], np.clip(error[closed], -500, 500), ".", ms=1.5)
        for limit in (LOCK_ERROR_S, -LOCK_ERROR_S):
            axes[2, column].axhline(limit * 1e12, color="r", lw=0.6)
        axes[2, column].set_ylabel("FB - REF (ps, clipped)")
        axes[2, column].set_xlabel("time from reset release (us)")

        # loop closed, lock flag up, lock time
        for axis in axes[:, column]:
            if t_closed is not None:
                axis.axvspan(t_closed, t[-1], color="tab:green", alpha=0.06, lw=0)
            if t_flag is not None:
                axis.axvline(t_flag, color="tab:green", lw=0.6, ls="--")
            axis.axvline(times[mode], color="k", lw=0.6, ls=":")

    figure.suptitle(f"model/lock.py with pll_ctrl in Icarus, {params['corner']} block figures (model); "
                    "shaded: loop closed, dashed: lock flag, dotted: lock time", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="lock time of the loop model with pll_ctrl in Icarus")
    parser.add_argument("blocks", help="block figures, JSON in the shared format")
    parser.add_argument("--work", help="folder for the simulation (default build/lock)")
    parser.add_argument("--plot", help="write the lock transients of both modes here (PNG)")
    args = parser.parse_args()
    try:
        times = lock_times(args.blocks, args.work, args.plot)
    except (BlockError, RuntimeError, OSError, ImportError) as error:
        print(f"lock.py: {error}", file=sys.stderr)
        return 1
    print(f"lock_filter_us = {times['filter']:.3f}")
    print(f"lock_fallback_us = {times['fallback']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
