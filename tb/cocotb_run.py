# ======================================================================================================================
# cocotb_run.py  Build pll_ctrl in Icarus and run cocotb tests
# ======================================================================================================================
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

from sources import ROOT, rtl_files

TB = ROOT / "tb"


class RunError(RuntimeError):
    """The simulation could not be built or run, or left no results."""


def work_folder(work=None, name="logic"):
    if work:
        return Path(work)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return ROOT / "build" / name


def run(testcases, blocks=None, work=None, name="logic"):
    """Run the named tests of tb/test_pll_ctrl.py; return {test: {"ok", "checks", "figures", ...}}."""
    folder = work_folder(work, name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    xml = folder / "results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_files(), hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        # the runner hands the simulator this process's sys.path as PYTHONPATH
        for path in (str(ROOT), str(TB)):
            if path not in sys.path:
                sys.path.insert(0, path)
        env = {"LOGIC_RESULTS": str(results)}
        if blocks:
            env["LOGIC_BLOCKS"] = str(blocks)
        runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", testcase=testcases, seed=1,
                    extra_env=env, build_dir=folder / "sim_build", test_dir=folder, results_xml=str(xml),
                    log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        raise RunError(f"cocotb run failed: {error} (logs in {folder})") from None
    if not xml.exists():
        raise RunError(f"no results file {xml}: the simulation did not finish (logs in {folder})")

    outcome = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        properties = {p.get("name"): p.get("value") for p in case.iter("property")}
        outcome[case.get("name")] = dict(ok=not failed, checks=[], figures=None, x_samples=None,
                                         sim_ns=float(properties.get("sim_time_duration", "nan")))
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            entry = outcome.setdefault(record["test"], dict(ok=False, checks=[], figures=None, x_samples=None))
            if "figures" in record:
                entry["figures"] = record["figures"]
                entry["x_samples"] = record["x_samples"]
            else:
                entry["checks"].append(record)
    for name in testcases:
        if name not in outcome:
            raise RunError(f"test {name} did not run (logs in {folder})")
    return outcome
