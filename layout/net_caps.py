# ======================================================================================================================
# net_caps.py  Total and coupling capacitance of extracted nets
# ======================================================================================================================
import argparse
from collections import Counter

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
SUPPLIES = {"VDD", "VSS"}


def farads_to_ff(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text) * 1e15


def read_caps(path):
    pairs = Counter()
    for line in open(path):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        a, b = sorted(fields[1:3])
        pairs[(a, b)] += farads_to_ff(fields[3])
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--couplings", type=float, metavar="FF",
                        help="also list couplings of at least FF between the nets given")
    args = parser.parse_args()

    pairs = read_caps(args.netlist)
    total = Counter()
    for (a, b), value in pairs.items():
        total[a] += value
        total[b] += value

    for net in args.nets:
        print(f"{net:6s} {total[net]:7.2f} fF")

    if args.couplings is not None:
        chosen = set(args.nets) - SUPPLIES
        rows = [(value, a, b) for (a, b), value in pairs.items()
                if a in chosen and b in chosen and value >= args.couplings]
        for value, a, b in sorted(rows, reverse=True):
            print(f"{a:6s} {b:6s} {value:7.2f} fF")


if __name__ == "__main__":
    main()
