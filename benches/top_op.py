#!/usr/bin/env python3
# ======================================================================================================================
# top_op.py  pll_top operating point and open-loop point at a corner
# ======================================================================================================================
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

WAVES = "wrdata open.dat v(outp) v(outn) v(fb)"


def op_body(body):
    """The open-loop deck with its transient replaced by an operating point and a print of the bias nodes."""
    head, sep, _ = body.partition(".control")
    if not sep:
        raise sr.SimError("the open-loop deck has no .control block")
    return head + """.control
op
let iref_cp_pin = v(xtop.iref_cp)
let vbn = v(xtop.vbn)
let vmid = v(xtop.vmid)
let supply = -i(vdd)
print iref_cp_pin vbn vmid supply
.endc
"""


def tran_body(body):
    """The open-loop deck as loop.py writes it, with the supply current added to its waveforms."""
    if WAVES not in body:
        raise sr.SimError(f"the open-loop deck no longer writes '{WAVES}'")
    return body.replace(WAVES, WAVES + " i(vdd)")


def open_loop_figures(w, vdd):
    """Frequency, divider ratio, feedback periods counted and supply power over the last 20 ns of an open-loop
    run (read_wrdata dict with v(outp), v(outn), v(fb), i(vdd)). A ratio that changes between periods fails."""
    t = w["time"]
    t_from = t[-1] - 20e-9
    vd = w["v(outp)"] - w["v(outn)"]
    f = ms.frequency(t, vd, 0.0, t_from=t_from, min_cycles=40)
    tv = ms.crossings(t, vd, 0.0, "rise")
    tf = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tf = tf[(tf > t_from - 6e-9) & (tf < tv[-1])]
    if len(tf) < 3:
        raise ms.MeasureError(f"{len(tf)} feedback edges in the last 26 ns")
    counts = ms.cycle_counts(tv, tf)
    if len(set(counts)) != 1:
        raise ms.MeasureError(f"the divider's ratio is not steady: {list(counts)}")
    power = ms.average_power(t, w["i(vdd)"], vdd, tf[0], tf[-1])
    return f, int(counts[0]), len(counts), power


def main():
    parser = argparse.ArgumentParser(description="pll_top operating point and open-loop point")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--tail", choices=["filter", "fallback"], default="filter")
    parser.add_argument("--n", type=int, default=31)
    parser.add_argument("--vtune", type=float, help="VCP held here (default VMID)")
    parser.add_argument("--no-aid", action="store_true", help="leave spicerun.OP_AID out")
    parser.add_argument("--op-only", action="store_true", help="operating point only, no transient")
    args = parser.parse_args()

    corner = sr.corner()
    vdd = corner["vdd"]
    vtune = vdd / 2 if args.vtune is None else args.vtune
    aid = not args.no_aid
    body = loop.open_loop_deck(args.band, 1 if args.tail == "filter" else 0, args.n, vtune)
    body = op_body(body) if args.op_only else tran_body(body)
    name = f"top_op_{'op' if args.op_only else 'tran'}_{'aid' if aid else 'noaid'}_b{args.band}_{args.tail}"
    folder = sr.run_dir(name)
    print(f"run: pll_top open-loop deck of benches/loop.py, corner {corner['point']} (vdd {vdd} V, "
          f"{corner['temp']} C), band {args.band}, tail {args.tail}, N = {args.n}, VCP held at {vtune:.4f} V, "
          f"{'with' if aid else 'without'} '{sr.OP_AID}'; schematic")

    started = time.time()
    if args.op_only:
        text = sr.deck(body, "pll_top open-loop point", sr.CELLS, pll_top=True, op_aid=aid)
        values = sr.run(text, folder, "open", expect=["iref_cp_pin", "vbn", "vmid", "supply"])
        wall = time.time() - started
        print(f"iref_cp_pin_v = {values['iref_cp_pin']:.4f}")
        print(f"vbn_v = {values['vbn']:.4f}")
        print(f"vmid_v = {values['vmid']:.4f}")
        print(f"op_supply_ma = {values['supply'] * 1e3:.4f}")
        print(f"op_seconds = {wall:.1f}")
        return 0

    # The transient's own operating point fails at ss_cold on the bias block's node rl, with the tank held by
    # its .ic, so it starts from the whole chip's point at VMID as the loop bench's runs do (note cross-13).
    nodes = loop.operating_point(args.band, 1 if args.tail == "filter" else 0, args.n, folder / "op")
    text = sr.deck(body.replace(".control", loop.nodeset_lines(nodes, skip=("outp", "outn")) + ".control", 1),
                   "pll_top open-loop point", sr.CELLS, pll_top=True, op_aid=aid)
    sr.run(text, folder, "open")
    wall = time.time() - started
    w = sr.read_wrdata(folder / "open.dat", ["v(outp)", "v(outn)", "v(fb)", "i(vdd)"])
    f, ratio, periods, power = open_loop_figures(w, vdd)
    print(f"f_ghz = {f / 1e9:.6f}")
    print(f"divider_ratio = {ratio}   ({periods} feedback periods)")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"run_seconds = {wall:.1f}   ({loop.T_OPEN * 1e9:.0f} ns simulated, one core)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as err:
        print(f"top_op failed: {err}", file=sys.stderr)
        sys.exit(1)
