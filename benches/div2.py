# ----------------------------------------------------------------------------------------------------------------
# div2.py: quadgen alone from a CML clock source
# ----------------------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import quad  # noqa: E402
import spicerun as sr  # noqa: E402

FIN = 3.875e9

# ---- CML source
# cmlbuf a fully switched: 1 mA into its 810 ohm loads at ss, so 0.4 V a side open-circuit behind 810 ohm,
# about 0.75 V, with 60 ps edges (0 to 100 %)
SOURCE_CM = 0.75
SOURCE_AMP = 0.4
SOURCE_R = 810
EDGE = 60e-12


def source_lines(freq=FIN):
    # The wave starts at its mean and repeats from its first peak: a pulse would start at one level and charge
    # quadgen's clock coupling to a differential step that takes several of its 12 ns time constants to leave
    period = 1.0 / freq
    half = EDGE / 2
    low, high = SOURCE_CM - SOURCE_AMP, SOURCE_CM + SOURCE_AMP
    times = [0.0, half, period / 2 - half, period / 2 + half, period - half, period + half]

    def wave(first, second):
        levels = [SOURCE_CM, first, first, second, second, first]
        points = " ".join(f"{t:.5e} {v:.4f}" for t, v in zip(times, levels))
        return f"pwl({points}) r={half:.5e}"

    return [f"Vsp sp 0 {wave(high, low)}",
            f"Vsn sn 0 {wave(low, high)}",
            f"Rsp sp ckq_p {SOURCE_R}",
            f"Rsn sn ckq_n {SOURCE_R}"]


def body(vdd, freq=FIN):
    tstop = (quad.SETTLE + quad.COUNT + 1) * 2 / freq
    return "\n".join([f"* div2 bench, fin = {freq / 1e9:.4f} GHz",
                      f"Vdd vdd 0 {vdd}",
                      f"Vddq vddq 0 {vdd}",
                      sr.VBN_REPLICA,
                      *source_lines(freq),
                      "xquad ckq_p ckq_n vbn ip in qp qn vddq 0 quadgen",
                      "Cip ip 0 20f", "Cin in 0 20f", "Cqp qp 0 20f", "Cqn qn 0 20f",
                      *quad.control(tstop, freq, "v(ip) v(qp) v(in) v(qn) v(ckq_p) v(ckq_n) i(vddq)")])


def main():
    vdd = sr.corner()["vdd"]
    if not sr.under_signoff() and not (sr.ROOT / "spice" / "quadgen.sp").exists():
        raise sr.SimError("missing spice/quadgen.sp")
    folder = sr.run_dir("div2")
    text = sr.deck(body(vdd), title="div2 bench", cells=["quadgen"])
    sr.run(text, folder, "run", ["done_flag"])
    m = quad.measure(folder, vdd)
    print(f"# source: {SOURCE_AMP} V a side about {SOURCE_CM} V through {SOURCE_R} ohm, "
          f"{EDGE * 1e12:.0f} ps edges, {FIN / 1e9:.3f} GHz")
    print(f"# quadgen: {sr.netlist_kind('quadgen')} netlist")
    quad.print_one(m)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"div2 bench failed: {e}", file=sys.stderr)
        sys.exit(2)
