import argparse
import re
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", text)
    if not match:
        raise ValueError(f"unread capacitance {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def wiring(path):
    """Capacitance on each net in fF, a coupling capacitor counted on both of its nets, and the
    coupling between every pair."""
    total = defaultdict(float)
    pairs = defaultdict(float)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            first, second, value = fields[1], fields[2], farads(fields[3]) * 1e15
            for net in {first, second}:
                total[net] += value
            if first != second:
                pairs[tuple(sorted((first, second)))] += value
    return total, pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/epc_ring.spice")
    parser.add_argument("--pairs", metavar="NET", help="list the coupling of one net")
    args = parser.parse_args()
    total, pairs = wiring(args.netlist)
    if args.pairs:
        rows = [(other, value) for (a, b), value in pairs.items() for net, other in ((a, b), (b, a))
                if net == args.pairs]
        for other, value in sorted(rows, key=lambda row: -row[1]):
            print(f"{other:12s} {value:8.3f}")
        return
    for net in sorted(total, key=lambda name: (not re.fullmatch(r"s\d+|y\d", name), name)):
        if net in ("vdd", "vss", "0"):
            continue
        print(f"{net:12s} {total[net]:8.3f}")


if __name__ == "__main__":
    main()
