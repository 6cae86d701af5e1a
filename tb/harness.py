# ======================================================================================================================
# harness.py  pll_ctrl in Icarus with the loop model around it
# ======================================================================================================================
import copy
import json
import os
import sys
from pathlib import Path

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lock  # noqa: E402

PS = 1e-12
REF_PERIOD_PS = 8000

# register map
CTRL, DIV, BAND, ICP, STATUS, COUNT_LO, COUNT_HI, AMP = range(8)
ENABLE, AUTO_BAND, TAIL_EN, RELOCK = 1, 2, 4, 8
AUTO_AMP = 8
LOCKED, LOL, CAL_FAIL, FB_ALIVE, ERR = 1, 2, 4, 8, 16
ST_RESET, ST_BIAS, ST_SEARCH, ST_ACQUIRE, ST_LOCKED, ST_RETRY, ST_PARK = range(7)

OUTPUTS = ("p", "band", "icp", "amp", "tail_en", "cp_en", "vforce", "locked", "lol", "cal_fail", "rdata")

# amplitude cell: 2A rises by a step a code, AMP_HI follows the code 47.5 REF cycles late (just inside
# AMP_SETTLE, since the first synchroniser flop must take it 48 cycles after the code changed)
AMP_BASE_V = 0.380
AMP_STEP_V = 0.015
AMP_LAG_CYCLES = 47


def amp_threshold_above(code):
    """Vth replica between code and code + 1: the calibration must end on code (-1 and 7 are the ends)."""
    return AMP_BASE_V + AMP_STEP_V * (code + 0.5)


class Amplitude:
    """VCO amplitude against the trim code and the AMP_HI comparator."""

    def __init__(self, threshold_v=amp_threshold_above(3), lag=AMP_LAG_CYCLES):
        self.threshold_v = threshold_v
        self.lag = lag

    def volts(self, code):
        return AMP_BASE_V + AMP_STEP_V * code

    def high(self, codes):
        """AMP_HI for the period after the last of codes, one a REF edge."""
        if not codes:
            return 0
        code = codes[max(len(codes) - 1 - self.lag, 0)]
        return int(self.volts(code) > self.threshold_v)


def blocks_path():
    return Path(os.environ.get("LOGIC_BLOCKS", ROOT / "tests" / "cases" / "logic_blocks_tt.json"))


def load_params():
    return lock.load_blocks(blocks_path())


def shifted(params, hz):
    """The same VCO moved by hz in every band and mode (places the target)."""
    moved = copy.deepcopy(params)
    for tail in lock.TAILS:
        moved["f_hz"][tail] = moved["f_hz"][tail] + hz
    return moved


def f_mid(params, band, tail="filter"):
    return lock.vco_frequency(params, tail, band, params["vmid_v"])


class LoopBench:
    """Drives REF, closes the loop through model.lock each REF period and checks as it goes."""

    def __init__(self, dut, name, params, ref_high=0.5, ref_tree_s=0.0):
        self.dut = dut
        self.p = params
        self.name = name
        self.ref_high_ps = round(REF_PERIOD_PS * ref_high)
        self.tree = ref_tree_s
        self.loop = lock.Loop(params)
        self.records = []
        self.history = []
        self.fbc_edges = []
        self.x_samples = 0
        self.x_checking = False
        self.t_release = None
        self._bad_run = 0
        self.retried = 0
        self.vwin_high_drives = 0
        self.amplitude = Amplitude()
        self.amp_codes = []

    # ---- set-up ----------------------------------------------------------------
    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fbc.value = 0
        dut.fb.value = 0
        dut.vwin.value = 0
        dut.amp_hi.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        await Timer(1, "ps")
        self.x_checking = True
        self.check_outputs_known("at reset")
        Clock(dut.ref_clk, REF_PERIOD_PS, "ps", period_high=self.ref_high_ps).start(start_high=False)
        await RisingEdge(dut.ref_clk)
        cocotb.start_soon(self._close_loop())
        await self.cycles(4)
        await self.release()

    async def release(self):
        await Timer(REF_PERIOD_PS // 3, "ps")
        self.dut.rst_n.value = 1
        self.t_release = self.now_ps() * PS

    def now_ps(self):
        return cocotb.utils.get_sim_time("ps")

    # ---- closing the loop --------------------------------------------------------
    def controls(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                return None
            values[name] = int(value)
        return values

    def check_outputs_known(self, where):
        if self.controls() is None:
            self.x_samples += 1
            self.check(f"outputs known {where}", False, self.output_text())

    def output_text(self):
        return " ".join(f"{name}={getattr(self.dut, name).value}" for name in OUTPUTS)

    async def _close_loop(self):
        # The model runs one period ahead of the logic: at the logic's REF edge it computes
        # the period that starts at the next one, so every edge it returns is still to come.
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        self.loop.t = (self.now_ps() + REF_PERIOD_PS) * PS - self.tree
        while True:
            await ReadOnly()
            values = self.controls()
            if values is None:
                if self.x_checking:
                    self.x_samples += 1
                    self.check("outputs known at REF", False, self.output_text())
                values = dict.fromkeys(OUTPUTS, 0)
                values["vforce"] = 1
            values["status"] = values["rdata"] if int(dut.addr.value) == STATUS else None
            controls = lock.Controls(p=values["p"], band=values["band"], icp=values["icp"],
                                     tail_en=values["tail_en"], cp_en=values["cp_en"], vforce=values["vforce"])
            t_ref = self.loop.t
            period = self.loop.step(controls)
            error = self.loop.edge_error(t_ref)
            self.history.append(dict(t=t_ref, vcp=period.vcp, vtune=period.vtune, vwin=period.vwin,
                                     error=error, **values))
            status = values["status"]
            if status is not None and status >> 5 == ST_RETRY and self.retried == 0:
                self.retried = len(self.history)
            self.fbc_edges.extend(period.fbc)
            self._watch_lock(values["locked"], period, error)
            self.amp_codes.append(values["amp"])
            cocotb.start_soon(self._drive(period, self.amplitude.high(self.amp_codes)))
            await RisingEdge(dut.ref_clk)

    def _watch_lock(self, locked, period, error):
        # locked may lag a fault by the detector's own delay (16 cycles for VWIN)
        bad = locked and (period.vwin or error is None or abs(error) > REF_PERIOD_PS * PS / 4)
        self._bad_run = self._bad_run + 1 if bad else 0
        if self._bad_run == 24:
            self.check("lock never reported at a rail or with FB lost", False,
                       f"locked for 24 cycles with VCP {period.vcp:.3f} V, error {error}")

    async def _drive(self, period, amp_hi):
        dut = self.dut
        vwin = period.vwin
        if self.vwin_high_drives:
            self.vwin_high_drives -= 1
            vwin = 1
        events = [(self.now_ps() + REF_PERIOD_PS // 2, dut.vwin, vwin),
                  (self.now_ps() + REF_PERIOD_PS // 2, dut.amp_hi, amp_hi)]
        for t in period.fb:
            rise = round(t / PS)
            events += [(rise, dut.fb, 1), (rise + round(lock.FB_HIGH_S / PS), dut.fb, 0)]
        for t in period.fbc:
            rise = round(t / PS)
            events += [(rise, dut.fbc, 1), (rise + round(lock.FBC_HIGH_S / PS), dut.fbc, 0)]
        for when, signal, value in sorted(events, key=lambda event: event[0]):
            wait = when - self.now_ps()
            if wait > 0:
                await Timer(wait, "ps")
            signal.value = value

    async def vwin_pulse(self, cycles):
        """VWIN high for exactly this many REF samples, whatever VCP does."""
        self.vwin_high_drives = cycles
        await self.cycles(cycles + 2)

    async def extra_fbc_pulse(self):
        """One FBC pulse between two real ones, as a glitch on the divider output would give."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1000, "ps")
        dut.fbc.value = 1
        await Timer(1000, "ps")
        dut.fbc.value = 0

    # ---- register port -----------------------------------------------------------
    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1000, "ps")
        dut.addr.value = addr
        dut.wdata.value = data
        dut.we.value = 1
        await RisingEdge(dut.ref_clk)
        await Timer(1000, "ps")
        dut.we.value = 0
        dut.addr.value = STATUS

    async def read(self, addr):
        dut = self.dut
        dut.addr.value = addr
        await Timer(1, "ps")
        await ReadOnly()
        value = int(dut.rdata.value)
        await Timer(1, "ps")
        dut.addr.value = STATUS
        return value

    async def status(self):
        return await self.read(STATUS)

    async def count(self):
        return await self.read(COUNT_LO) + 256 * await self.read(COUNT_HI)

    # ---- waiting -----------------------------------------------------------------
    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit_us):
        """Wait on REF edges until condition() holds; False if limit_us passes first."""
        end = self.now_ps() + limit_us * 1e6
        while self.now_ps() < end:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition():
                await Timer(1, "ps")
                return True
        await Timer(1, "ps")
        return False

    def state(self):
        status = self.last("status")
        return None if status is None else status >> 5

    def last(self, key):
        return self.history[-1][key] if self.history else None

    # ---- lock time ------------------------------------------------------------------
    async def run_to_lock(self, t_from, limit_us=40.0, hold_us=2.0):
        """Run until locked is up and every edge error is within 25 ps for hold_us; return the
        lock time in us from t_from, or None."""
        hold = round(hold_us * 1e-6 * self.p["fref_hz"])
        start = len(self.history)
        end = self.now_ps() + limit_us * 1e6
        while self.now_ps() < end:
            await self.cycles(32)
            records = self.history[start:]
            settled = lock.settled_at([r["t"] for r in records], [r["locked"] for r in records],
                                      [r["error"] for r in records], hold)
            if settled is not None:
                return (settled - t_from) * 1e6
        return None

    # ---- results ------------------------------------------------------------------
    def check(self, what, ok, detail=""):
        self.records.append(dict(test=self.name, check=what, ok=bool(ok), detail=str(detail)))
        log = cocotb.log.info if ok else cocotb.log.error
        log("%s: %s %s", "pass" if ok else "FAIL", what, detail)
        return ok

    def finish(self, **figures):
        self.check("no X or Z output after reset", self.x_samples == 0, f"{self.x_samples} samples")
        trace = os.environ.get("LOGIC_TRACE")
        if trace:
            keep = ("t", "vcp", "vtune", "error", "band", "locked", "cp_en", "vforce")
            rows = [{key: record[key] for key in keep} for record in self.history]
            Path(trace, f"{self.name}.json").write_text(json.dumps(dict(t_release=self.t_release, rows=rows)))
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as out:
                for record in self.records:
                    out.write(json.dumps(record) + "\n")
                out.write(json.dumps(dict(test=self.name, figures=figures, x_samples=self.x_samples)) + "\n")
        failed = [r["check"] for r in self.records if not r["ok"]]
        assert not failed, f"failed checks: {failed}"
