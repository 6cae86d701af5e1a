# ----------------------------------------------------------------------------------------------------
# net_caps.py: total extracted capacitance of chosen nets
# ----------------------------------------------------------------------------------------------------
import argparse
from collections import Counter

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads_to_ff(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text) * 1e15


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()

    total = Counter()
    for line in open(args.netlist):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = farads_to_ff(fields[3])
        total[fields[1]] += value
        total[fields[2]] += value

    for net in args.nets:
        print(f"{net:6s} {total[net]:7.2f} fF")


if __name__ == "__main__":
    main()
