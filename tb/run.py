#!/usr/bin/env python3
# ======================================================================================================================
# run.py  Logic bench of cocotb cases and the d_cosim check
# ======================================================================================================================
import argparse
import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "cosim"))

import cocotb_run  # noqa: E402
import cosim  # noqa: E402

TESTS = [
    "registers",
    "reset_fb_absent",
    "search_mid_step",
    "search_band_edge",
    "search_band_000",
    "search_band_111",
    "div_change_in_lock",
    "fb_stopped",
    "vco_stuck_at_rail",
    "single_slip",
    "vwin_debounce",
    "acquire_timeout",
    "calfail_beyond_top_band",
    "calfail_far_below",
    "drift_in_lock",
    "div_out_of_range",
    "fbc_offset_duty_45",
    "fbc_offset_duty_55",
    "amp_between_codes",
    "amp_top_code",
    "amp_bottom_code",
    "amp_manual",
    "lock_time_filter",
    "lock_time_fallback",
]
CALFAIL_TESTS = ["calfail_beyond_top_band", "calfail_far_below"]


class FigureError(RuntimeError):
    """A figure that the run could not measure."""


def figures(outcome, cosim_checks):
    """failures, calfail_flagged and reset_x_outputs from the tests' outcome."""
    failures = 0
    for name in TESTS:
        entry = outcome[name]
        failed = sum(not check["ok"] for check in entry["checks"])
        failures += failed if failed else int(not entry["ok"])
    failures += sum(not ok for _, ok, _ in cosim_checks)

    flags = []
    for name in CALFAIL_TESTS:
        measured = outcome[name]["figures"]
        if measured is None or "calfail_flagged" not in measured:
            raise FigureError(f"{name} ended without its cal_fail figure")
        flags.append(measured["calfail_flagged"])

    unknown = [outcome[name]["x_samples"] for name in TESTS]
    if any(count is None for count in unknown) or outcome["reset_fb_absent"]["figures"] is None:
        raise FigureError("a test ended without its count of unknown outputs")
    return failures, int(all(flag == 1 for flag in flags)), sum(unknown)


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl bench around the loop model")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR/logic or build/logic)")
    args = parser.parse_args()
    start = time.time()

    try:
        outcome = cocotb_run.run(TESTS, work=args.work)
        folder = cocotb_run.work_folder(args.work)
        cosim_checks = cosim.judge(cosim.run(folder / "cosim"))
        failures, calfail, unknown = figures(outcome, cosim_checks)
    except (cocotb_run.RunError, cosim.CosimError, FigureError, FileNotFoundError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # listing
    for name in TESTS:
        entry = outcome[name]
        for check in entry["checks"]:
            if not check["ok"]:
                print(f"# FAIL {name}: {check['check']} ({check['detail']})")
        if not entry["ok"] and not any(not c["ok"] for c in entry["checks"]):
            print(f"# FAIL {name}: the test ended in an error (see sim.log)")
    for what, ok, detail in cosim_checks:
        if not ok:
            print(f"# FAIL cosim: {what} ({detail})")
    for name in ("lock_time_filter", "lock_time_fallback"):
        lock_us = (outcome[name]["figures"] or {}).get("lock_us")
        if lock_us is not None:
            print(f"# {name}: {lock_us:.3f} us (model, tt block figures of the case file)")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulated = sum(outcome[name]["sim_ns"] for name in TESTS)
    print(f"# simulated {simulated / 1000:.1f} us of REF time in {len(TESTS)} cases")
    print(f"# wall {time.time() - start:.1f} s, child CPU {used.ru_utime + used.ru_stime:.1f} s")

    print(f"failures = {failures}")
    print(f"calfail_flagged = {calfail}")
    print(f"reset_x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
