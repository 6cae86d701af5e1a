# ======================================================================================================================
# test_pll_ctrl.py  Self-checking cases of pll_ctrl around the loop model
# ======================================================================================================================
import cocotb
from cocotb.triggers import FallingEdge, Timer

from harness import (AMP, AUTO_AMP, AUTO_BAND, BAND, CAL_FAIL, COUNT_HI, CTRL, DIV, ENABLE, ERR, FB_ALIVE, ICP,
                     LOCKED, LOL, RELOCK, ST_ACQUIRE, ST_BIAS, ST_LOCKED, ST_PARK, ST_RETRY, ST_SEARCH, STATUS,
                     TAIL_EN, Amplitude, LoopBench, amp_threshold_above, f_mid, load_params, lock, shifted)

W = 256
FREF = 125e6
LOCK_LIMIT_US = 20.0
AMP_TRIAL_CYCLES = 48 + 2


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------
def count_of(params, band, n, tail="filter"):
    """Count the search would read for a band, at VTUNE = VMID."""
    return W * f_mid(params, band, tail) / (n * FREF)


def nearest_bands(params, n, tail="filter"):
    """Bands the search may pick: the nearest count, or one within a count of it."""
    distance = {b: abs(count_of(params, b, n, tail) - W) for b in range(8)}
    best = min(distance.values())
    return {b for b, d in distance.items() if d <= best + 1.0}


async def watch_search(bench, limit_us=14.0):
    """Read COUNT after every count of the search; return [(band, count, expected)]."""
    trials = []
    last = None
    end = bench.now_ps() + limit_us * 1e6
    while bench.now_ps() < end:
        await FallingEdge(bench.dut.ref_clk)
        count = await bench.count()
        state = (await bench.status()) >> 5
        if count != last and last is not None:
            # the band register moves on at the edge that stores the count
            record = bench.history[-2]
            tail = "filter" if record["tail_en"] else "fallback"
            f_vco = lock.vco_frequency(bench.p, tail, record["band"], record["vtune"]) + bench.loop.f_offset_hz
            trials.append((record["band"], count, W * f_vco / (record["p"] + 16) / FREF))
        last = count
        if state in (ST_ACQUIRE, ST_LOCKED, ST_RETRY, ST_PARK):
            break
    return trials


def check_search(bench, trials, allowed):
    bench.check("search made three or four counts", len(trials) in (3, 4), trials)
    for band, count, expected in trials:
        bench.check(f"count of band {band} matches the model", abs(count - expected) <= 1.0,
                    f"{count} read, {expected:.2f} from f(band, VTUNE)")
    if trials:
        best = min(trials, key=lambda trial: abs(trial[1] - W))
        bench.check("band with the count nearest target chosen", bench.last("band") == best[0],
                    f"chose {bench.last('band')}, counts {[(b, c) for b, c, _ in trials]}")
    bench.check("chosen band is one of the nearest", bench.last("band") in allowed,
                f"chose {bench.last('band')}, allowed {sorted(allowed)}")


async def lock_from_reset(bench, limit_us=40.0):
    await bench.power_up()
    return await bench.run_to_lock(bench.t_release, limit_us=limit_us)


def check_locked(bench, lock_us, what="lock"):
    bench.check(f"{what}: locked with the edge error within 25 ps", lock_us is not None, lock_us)
    low, high = bench.p["window_v"]
    bench.check(f"{what}: VTUNE inside the window", low <= bench.loop.vtune <= high, f"{bench.loop.vtune:.3f} V")


async def search_case(dut, name, params, allowed, n=31):
    bench = LoopBench(dut, name, params)
    await bench.power_up()
    trials = await watch_search(bench)
    check_search(bench, trials, allowed)
    lock_us = await bench.run_to_lock(bench.t_release)
    check_locked(bench, lock_us)
    if lock_us is not None:
        bench.check("lock within 20 us", lock_us <= LOCK_LIMIT_US, f"{lock_us:.2f} us")
    bench.finish(lock_us=lock_us, band=bench.last("band"))


# ------------------------------------------------------------------------------
# Band search (R3)
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def search_mid_step(dut):
    base = load_params()
    target = 31 * FREF
    params = shifted(base, target - (f_mid(base, 3) + f_mid(base, 4)) / 2)
    await search_case(dut, "search_mid_step", params, {3, 4})


@cocotb.test(timeout_time=200, timeout_unit="us")
async def search_band_edge(dut):
    base = load_params()
    target = 31 * FREF
    params = shifted(base, target - lock.vco_frequency(base, "filter", 5, base["vtune_v"][-1]))
    await search_case(dut, "search_band_edge", params, nearest_bands(params, 31))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def search_band_000(dut):
    base = load_params()
    params = shifted(base, 31 * FREF - f_mid(base, 0) + 5e6)
    await search_case(dut, "search_band_000", params, {0})


@cocotb.test(timeout_time=200, timeout_unit="us")
async def search_band_111(dut):
    base = load_params()
    params = shifted(base, 31 * FREF - f_mid(base, 7) - 5e6)
    await search_case(dut, "search_band_111", params, {7})


# ------------------------------------------------------------------------------
# Faults in lock (R5)
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def div_change_in_lock(dut):
    params = load_params()
    bench = LoopBench(dut, "div_change_in_lock", params)
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us, "N = 31")

    await bench.write(DIV, 30)
    t_write = bench.now_ps() * 1e-12
    await bench.cycles(3)
    bench.check("locked drops at the DIV write", not (await bench.status()) & LOCKED)
    bench.check("DIV write re-enters SEARCH", (await bench.status()) >> 5 == ST_SEARCH)
    bench.check("DIV reads 30", await bench.read(DIV) == 30)
    bench.check("p follows DIV", int(dut.p.value) == 14)

    relock_us = await bench.run_to_lock(t_write)
    check_locked(bench, relock_us, "N = 30")
    if relock_us is not None:
        bench.check("relock within 20 us", relock_us <= LOCK_LIMIT_US, f"{relock_us:.2f} us")
    bench.check("N = 30 band is one of the nearest", bench.last("band") in nearest_bands(params, 30),
                bench.last("band"))
    bench.finish(lock_us=lock_us, relock_us=relock_us)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def fb_stopped(dut):
    bench = LoopBench(dut, "fb_stopped", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)

    bench.loop.stop_divider()
    t_stop = bench.now_ps()
    dropped = await bench.until(lambda: not int(dut.locked.value), 1.0)
    bench.check("locked drops within 8 cycles of FB stopping", dropped and bench.now_ps() - t_stop <= 8 * 8000,
                f"{(bench.now_ps() - t_stop) / 8000:.0f} cycles")
    parked = await bench.until(lambda: int(dut.cal_fail.value), 20.0)
    await bench.cycles(80)
    status = await bench.status()
    bench.check("lol flagged", status & LOL)
    bench.check("search without FB ends in cal_fail", parked and status & CAL_FAIL, f"status {status:#04x}")
    bench.check("fb_alive low", not status & FB_ALIVE)
    bench.check("loop parked (vforce = 1, cp_en = 0)", int(dut.vforce.value) == 1 and int(dut.cp_en.value) == 0)
    bench.check("parked in PARK", status >> 5 == ST_PARK)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vco_stuck_at_rail(dut):
    bench = LoopBench(dut, "vco_stuck_at_rail", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)

    bench.loop.vtune_stuck = 0.0
    mark = len(bench.history)
    lost = await bench.until(lambda: int(dut.lol.value), 5.0)
    bench.check("loss of lock flagged", lost)
    parked = await bench.until(lambda: int(dut.cal_fail.value), 30.0)
    bench.check("calibration fails on the stuck VCO", parked)
    await bench.cycles(40)
    bench.check("loop parked (vforce = 1)", int(dut.vforce.value) == 1 and int(dut.cp_en.value) == 0)
    relocked = [r["t"] for r in bench.history[mark + 30:] if r["locked"]]
    bench.check("lock never reported again", not relocked, relocked[:3])
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def single_slip(dut):
    bench = LoopBench(dut, "single_slip", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)

    await bench.extra_fbc_pulse()
    t_slip = bench.now_ps()
    lost = await bench.until(lambda: int(dut.lol.value), 0.2)
    bench.check("one extra FB cycle is a loss of lock", lost, f"{(bench.now_ps() - t_slip) / 8000:.0f} cycles")
    bench.check("relock = 1 re-enters SEARCH", bench.state() == ST_SEARCH or (await bench.status()) >> 5 == ST_SEARCH)
    relock_us = await bench.run_to_lock(t_slip * 1e-12)
    check_locked(bench, relock_us, "relock after the slip")
    bench.check("lol stays set through the relock", (await bench.status()) & LOL)
    await bench.write(STATUS, LOL)
    await bench.cycles(2)
    bench.check("lol clears on write-one", not (await bench.status()) & LOL)
    bench.finish(relock_us=relock_us)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vwin_debounce(dut):
    bench = LoopBench(dut, "vwin_debounce", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)
    await bench.write(CTRL, ENABLE | AUTO_BAND | TAIL_EN)

    # 15 cycles high is still low; the 16th is a loss of lock
    await bench.vwin_pulse(15)
    await bench.cycles(40)
    status = await bench.status()
    bench.check("VWIN high for 15 cycles keeps lock", status & LOCKED and not status & LOL, f"status {status:#04x}")

    await bench.vwin_pulse(16)
    await bench.cycles(40)
    status = await bench.status()
    bench.check("VWIN high for 16 cycles is a loss of lock", status & LOL and not status & LOCKED,
                f"status {status:#04x}")
    bench.check("relock = 0 parks the loop", status >> 5 == ST_PARK and int(dut.vforce.value) == 1)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def acquire_timeout(dut):
    bench = LoopBench(dut, "acquire_timeout", load_params())
    await bench.power_up()
    acquired = await bench.until(lambda: int(dut.cp_en.value), 14.0)
    bench.check("search ends in ACQUIRE", acquired)
    t_acquire = bench.now_ps()

    # a glitch every 100 cycles keeps the slip count moving while VCP stays in the window
    while not int(dut.cal_fail.value) and bench.now_ps() - t_acquire < 15e6:
        await bench.extra_fbc_pulse()
        await bench.cycles(99)
    waited = (bench.now_ps() - t_acquire) / 8000
    status = await bench.status()
    bench.check("ACQUIRE times out after 1250 cycles", status & CAL_FAIL and 1250 <= waited <= 1360,
                f"{waited:.0f} cycles, status {status:#04x}")
    # the first pull-in may leave the window within the VWIN blanking (note logic-07)
    closed = [r for r in bench.history if r["cp_en"]]
    bench.check("VCP stayed in the window after the blanking", not any(r["vwin"] for r in closed[64:]),
                sum(r["vwin"] for r in closed[:64]))
    bench.check("parked, never locked", int(dut.vforce.value) == 1 and not any(r["locked"] for r in bench.history))
    bench.finish()


# ------------------------------------------------------------------------------
# Reset with FB absent (R7)
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_fb_absent(dut):
    bench = LoopBench(dut, "reset_fb_absent", load_params())
    bench.loop.stop_divider()
    await bench.power_up()
    await bench.cycles(20)

    # reset in the middle of a REF period, not at an edge
    await Timer(3100, "ps")
    dut.rst_n.value = 0
    await Timer(1, "ps")
    bench.check_outputs_known("1 ps into reset")
    bench.check("reset values at once", int(dut.vforce.value) == 1 and int(dut.cp_en.value) == 0
                and int(dut.locked.value) == 0 and int(dut.p.value) == 15 and int(dut.icp.value) == 1
                and int(dut.tail_en.value) == 1, bench.output_text())
    await bench.cycles(10)
    await bench.release()

    parked = await bench.until(lambda: int(dut.cal_fail.value), 14.0)
    await bench.cycles(70)
    status = await bench.status()
    bench.check("search with FB absent ends in cal_fail", parked and status & CAL_FAIL, f"status {status:#04x}")
    bench.check("fb_alive low with FB absent", not status & FB_ALIVE)
    bench.check("COUNT reads 0 with FB absent", await bench.count() == 0)
    bench.check("never locked", not any(r["locked"] for r in bench.history))
    bench.finish(x_samples=bench.x_samples)


# ------------------------------------------------------------------------------
# Calibration that can't succeed (R14)
# ------------------------------------------------------------------------------
async def calfail_case(dut, name, params, via_rail, limit_us=40.0):
    bench = LoopBench(dut, name, params)
    await bench.power_up()
    parked = await bench.until(lambda: int(dut.cal_fail.value), limit_us)
    await bench.cycles(250)
    status = await bench.status()
    flagged = bool(parked and status & CAL_FAIL)
    open_loop = int(dut.vforce.value) == 1 and int(dut.cp_en.value) == 0
    never = not any(r["locked"] for r in bench.history)
    bench.check("cal_fail set", flagged, f"status {status:#04x}")
    bench.check("loop parked (vforce = 1, cp_en = 0)", open_loop)
    bench.check("lock never reported", never)
    railed = any(r["cp_en"] and r["vwin"] for r in bench.history)
    if via_rail:
        bench.check("acquired, railed and retried before cal_fail", railed and bench.retried, bench.retried)
    else:
        bench.check("cal_fail from the search, pump never on", not any(r["cp_en"] for r in bench.history))
    bench.finish(calfail_flagged=int(flagged and open_loop and never))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def calfail_beyond_top_band(dut):
    """Band 000 reaches only 3.865 GHz at the rail against 3.875 GHz: VCP rails, FB slips once
    in about 387 REF cycles, and the search count is within 3 of target. The tuning range is cut
    to 15 % so that band 000 at VMID is less than 3 counts of 15 MHz below the target."""
    base = load_params()
    params = shifted(base, 0.0)
    for tail in lock.TAILS:
        table = base["f_hz"][tail]
        mid = table[:, [3]]
        params["f_hz"][tail] = mid + 0.15 * (table - mid)
    top = lock.vco_frequency(params, "filter", 0, base["vtune_v"][-1])
    params = shifted(params, 3.865e9 - top)
    await calfail_case(dut, "calfail_beyond_top_band", params, via_rail=True)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def calfail_far_below(dut):
    base = load_params()
    top = lock.vco_frequency(base, "filter", 0, base["vtune_v"][-1])
    await calfail_case(dut, "calfail_far_below", shifted(base, 3.75e9 - top), via_rail=False)


# ------------------------------------------------------------------------------
# Drift out of the window in lock (R16)
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def drift_in_lock(dut):
    bench = LoopBench(dut, "drift_in_lock", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)
    band = bench.last("band")

    rate = -10e6 / 1e-6
    t0 = bench.now_ps() * 1e-12
    mark = len(bench.history)

    async def drift():
        while not int(dut.lol.value):
            bench.loop.f_offset_hz = rate * (bench.now_ps() * 1e-12 - t0)
            await bench.cycles(1)

    cocotb.start_soon(drift())
    lost = await bench.until(lambda: int(dut.lol.value), 40.0)
    bench.check("loss of lock flagged on the drift", lost)
    slips = [r for r in bench.history[mark:] if r["error"] is None or abs(r["error"]) > 2e-9]
    outside = sum(r["vwin"] for r in bench.history[mark:])
    bench.check("LOL came from VWIN before any slip", lost and not slips and outside >= 16,
                f"{len(slips)} slips, VWIN high {outside} cycles")

    t_lost = bench.now_ps() * 1e-12
    relock_us = await bench.run_to_lock(t_lost)
    check_locked(bench, relock_us, "relock after the drift")
    bench.check("relock in a faster band", bench.last("band") < band, f"{band} -> {bench.last('band')}")
    bench.finish(relock_us=relock_us)


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def div_out_of_range(dut):
    bench = LoopBench(dut, "div_out_of_range", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)

    for value in (15, 32, 0, 255):
        await bench.write(DIV, value)
        await bench.cycles(2)
        status = await bench.status()
        bench.check(f"DIV = {value} refused", await bench.read(DIV) == 31 and int(dut.p.value) == 15)
        bench.check(f"DIV = {value} sets err", status & ERR, f"status {status:#04x}")
        bench.check(f"DIV = {value} leaves the loop locked", status & LOCKED and status >> 5 == ST_LOCKED)
    await bench.write(STATUS, ERR)
    await bench.cycles(2)
    bench.check("err clears on write-one", not (await bench.status()) & ERR)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def registers(dut):
    bench = LoopBench(dut, "registers", load_params())
    await bench.power_up()
    await bench.cycles(4)
    bench.check("CTRL resets to enable, auto_band, tail_en, relock",
                await bench.read(CTRL) == ENABLE | AUTO_BAND | TAIL_EN | RELOCK)
    bench.check("DIV resets to 31", await bench.read(DIV) == 31)
    bench.check("ICP resets to 1", await bench.read(ICP) == 1)
    amp = await bench.read(AMP)
    bench.check("AMP resets to auto_amp and code 4", amp == AUTO_AMP | 4 and int(dut.amp.value) == 4, f"{amp:#04x}")
    bench.check("state BIAS after reset", (await bench.status()) >> 5 == ST_BIAS)

    await bench.write(ICP, 3)
    await bench.cycles(2)
    bench.check("ICP write drives icp", int(dut.icp.value) == 3 and await bench.read(ICP) == 3)

    await bench.until(lambda: bench.state() == ST_SEARCH, 2.0)
    await bench.write(CTRL, ENABLE | RELOCK)
    await bench.write(BAND, 5)
    await bench.cycles(3)
    bench.check("manual band skips the band search", bench.state() == ST_SEARCH and int(dut.band.value) == 5,
                bench.state())
    await bench.cycles(3 * AMP_TRIAL_CYCLES)
    bench.check("manual band goes to ACQUIRE after the amplitude trials", bench.state() == ST_ACQUIRE,
                bench.state())
    bench.check("manual band drives band", int(dut.band.value) == 5 and await bench.read(BAND) == 5)
    bench.check("tail_en write drives tail_en", int(dut.tail_en.value) == 0)

    await bench.write(CTRL, 0)
    await bench.cycles(3)
    bench.check("enable = 0 holds RESET, loop parked",
                (await bench.status()) >> 5 == 0 and int(dut.vforce.value) == 1 and int(dut.cp_en.value) == 0)
    await bench.write(CTRL, ENABLE | AUTO_BAND | TAIL_EN | RELOCK)
    await bench.cycles(3)
    bench.check("enable = 1 starts BIAS", (await bench.status()) >> 5 == ST_BIAS)
    bench.check("COUNT_HI holds bit 8 only", (await bench.read(COUNT_HI)) & 0xFE == 0)
    bench.finish()


# ------------------------------------------------------------------------------
# FBC offset and REF duty (R22)
# ------------------------------------------------------------------------------
async def duty_case(dut, name, ref_high):
    bench = LoopBench(dut, name, load_params(), ref_high=ref_high, ref_tree_s=0.2e-9)
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)
    mark = len(bench.history)
    await bench.cycles(1280)
    status = await bench.status()
    bench.check("lock held over 40 windows", status & LOCKED and not status & LOL, f"status {status:#04x}")
    period = 1 / FREF
    grid = bench.history[mark]["t"]
    leads = [period - (edge - grid) % period for edge in bench.fbc_edges if edge > grid]
    lead = sum(leads) / len(leads) if leads else None
    bench.check("FBC leads REF by 14 VCO periods in lock", lead is not None and 3.3e-9 < lead < 3.8e-9, lead)
    bench.finish(lock_us=lock_us, fbc_lead_ns=None if lead is None else lead * 1e9)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def fbc_offset_duty_45(dut):
    await duty_case(dut, "fbc_offset_duty_45", 0.45)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def fbc_offset_duty_55(dut):
    await duty_case(dut, "fbc_offset_duty_55", 0.55)


# ------------------------------------------------------------------------------
# Lock time from reset, preset codes
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=200, timeout_unit="us")
async def lock_time_filter(dut):
    bench = LoopBench(dut, "lock_time_filter", load_params())
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)
    bench.check("amplitude calibrated to code 3", int(dut.amp.value) == 3, int(dut.amp.value))
    bench.finish(lock_us=lock_us, band=bench.last("band"))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def lock_time_fallback(dut):
    bench = LoopBench(dut, "lock_time_fallback", load_params())
    await bench.power_up()
    await bench.cycles(2)
    await bench.write(CTRL, ENABLE | AUTO_BAND | RELOCK)
    await bench.write(DIV, 30)
    lock_us = await bench.run_to_lock(bench.t_release)
    check_locked(bench, lock_us)
    bench.check("fallback mode at N = 30", bench.last("tail_en") == 0 and bench.last("p") == 14,
                f"tail_en {bench.last('tail_en')}, p {bench.last('p')}")
    bench.finish(lock_us=lock_us, band=bench.last("band"))


# ------------------------------------------------------------------------------
# Amplitude calibration in SEARCH (R29)
# ------------------------------------------------------------------------------
def amp_trials(bench, start=0):
    """(index, code) of every change of amp after history[start], one a REF edge."""
    codes = [record["amp"] for record in bench.history]
    return [(k, codes[k]) for k in range(max(start, 1), len(codes)) if codes[k] != codes[k - 1]]


def check_calibration(bench, trials, expected_codes, expected, last_trial_cleared=False):
    """Trial codes as amp changes (code 100 from reset is no change), one trial apart, and the pump
    enabled once the third trial ends: on the change itself when that trial cleared its bit."""
    codes = [code for _, code in trials]
    bench.check("trial codes from the MSB", codes == expected_codes, f"{codes} against {expected_codes}")
    if not trials:
        return
    edges = [index for index, _ in trials]
    spacing = [b - a for a, b in zip(edges, edges[1:])]
    bench.check(f"trials {AMP_TRIAL_CYCLES} cycles apart", all(s == AMP_TRIAL_CYCLES for s in spacing), spacing)
    closed = next((k for k in range(edges[0], len(bench.history)) if bench.history[k]["cp_en"]), None)
    wait = None if closed is None else closed - edges[-1]
    least = 1 if last_trial_cleared else AMP_TRIAL_CYCLES
    bench.check("pump enabled when the third trial ends", wait is not None and least <= wait <= least + 2, wait)
    bench.check(f"calibrated code {expected}", int(bench.dut.amp.value) == expected, int(bench.dut.amp.value))


async def amp_case(dut, name, code, expected_codes, last_trial_cleared=False):
    bench = LoopBench(dut, name, load_params())
    bench.amplitude = Amplitude(amp_threshold_above(code))
    lock_us = await lock_from_reset(bench)
    check_locked(bench, lock_us)
    if lock_us is not None:
        bench.check("lock within 20 us", lock_us <= LOCK_LIMIT_US, f"{lock_us:.2f} us")
    expected = min(max(code, 0), 7)
    trials = amp_trials(bench)
    check_calibration(bench, trials, expected_codes, expected, last_trial_cleared)
    amp = await bench.read(AMP)
    bench.check("AMP reads auto_amp and the calibrated code", amp == AUTO_AMP | expected, f"{amp:#04x}")
    before = [r["amp"] for r in bench.history[:trials[0][0]]] if trials else []
    bench.check("band search at the reset code 4", set(before) <= {4, 0} and before[-1] == 4, sorted(set(before)))
    bench.finish(lock_us=lock_us, amp=int(dut.amp.value))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def amp_between_codes(dut):
    """Vth replica between codes 5 and 6."""
    await amp_case(dut, "amp_between_codes", 5, [6, 5])


@cocotb.test(timeout_time=200, timeout_unit="us")
async def amp_top_code(dut):
    """Amplitude below the replica at every code."""
    await amp_case(dut, "amp_top_code", 7, [6, 7])


@cocotb.test(timeout_time=200, timeout_unit="us")
async def amp_bottom_code(dut):
    """Amplitude above the replica at every code."""
    await amp_case(dut, "amp_bottom_code", -1, [2, 1, 0], last_trial_cleared=True)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def amp_manual(dut):
    bench = LoopBench(dut, "amp_manual", load_params())
    await bench.power_up()
    await bench.cycles(2)
    await bench.write(AMP, 6)
    await bench.cycles(1)
    amp = await bench.read(AMP)
    bench.check("manual code drives amp", int(dut.amp.value) == 6 and amp == 6, f"amp {int(dut.amp.value)}, AMP {amp:#04x}")
    mark = len(bench.history)
    lock_us = await bench.run_to_lock(bench.t_release)
    check_locked(bench, lock_us, "manual code 6")
    bench.check("no trial in manual mode", not amp_trials(bench, mark), amp_trials(bench, mark))

    # manual write in lock, no SEARCH
    await bench.write(AMP, 2)
    written = len(bench.history)
    await bench.cycles(300)
    status = await bench.status()
    bench.check("manual write in lock drives amp", int(dut.amp.value) == 2 and await bench.read(AMP) == 2)
    bench.check("manual write in lock keeps LOCKED", status & LOCKED and status >> 5 == ST_LOCKED, f"status {status:#04x}")
    change = amp_trials(bench, written - 4)
    bench.check("amp changes on the write edge", change and change[0][0] >= written - 2 and change[0][1] == 2,
                [(k - written, code) for k, code in change])

    # auto_amp on again: SEARCH at the last code, then the calibration
    await bench.write(AMP, AUTO_AMP)
    t_write = bench.now_ps() * 1e-12
    mark = len(bench.history)
    await bench.cycles(3)
    bench.check("auto_amp write re-enters SEARCH", (await bench.status()) >> 5 == ST_SEARCH)
    relock_us = await bench.run_to_lock(t_write)
    check_locked(bench, relock_us, "auto_amp")
    trials = amp_trials(bench, mark)
    held = [r["amp"] for r in bench.history[mark:trials[0][0]]] if trials else []
    bench.check("band search holds the last code", held and set(held) == {2}, sorted(set(held)))
    check_calibration(bench, trials, [4, 2, 3], 3)
    amp = await bench.read(AMP)
    bench.check("AMP reads auto_amp and the calibrated code", amp == AUTO_AMP | 3, f"{amp:#04x}")
    bench.finish(lock_us=lock_us, relock_us=relock_us)
