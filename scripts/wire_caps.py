#!/usr/bin/env python3
"""Wire capacitance of named nets in an extracted netlist, from its C elements, in fF."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from merge_fingers import logical_lines

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)f?$")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_caps(text):
    """Capacitance between each pair of nets, in F, keyed by the sorted pair."""
    pairs = defaultdict(float)
    for line in logical_lines(text):
        fields = line.split(";")[0].split()
        if not fields or not fields[0][0] in "Cc" or fields[0].startswith("*"):
            continue
        if len(fields) < 4 or any("=" not in f for f in fields[4:]):
            raise ValueError(f"capacitor this script cannot read: {line}")
        a, b = fields[1].lower(), fields[2].lower()
        if a == b:
            continue
        pairs[tuple(sorted((a, b)))] += value(fields[3])
    if not pairs:
        raise ValueError("the netlist holds no capacitors")
    return dict(pairs)


def totals(pairs):
    total = defaultdict(float)
    for (a, b), c in pairs.items():
        total[a] += c
        total[b] += c
    return dict(total)


def measure(text, nets, couplings):
    """Lines 'name = fF' for each net's total and each pair's coupling."""
    pairs = read_caps(text)
    total = totals(pairs)
    wanted = [n.lower() for n in nets] + [n.lower() for pair in couplings for n in pair]
    unknown = sorted({n for n in wanted if n not in total})
    if unknown:
        raise ValueError("no capacitor touches net " + ", ".join(unknown))

    lines = [f"{net} = {total[net.lower()] * 1e15:.3f}" for net in nets]
    for a, b in couplings:
        c = pairs.get(tuple(sorted((a.lower(), b.lower()))), 0.0)
        lines.append(f"{a}/{b} = {c * 1e15:.3f}")
    return lines


def pair_argument(text):
    parts = text.split("/")
    if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
        raise argparse.ArgumentTypeError(f"a pair is two different nets as A/B, not '{text}'")
    return tuple(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets whose total wire capacitance is printed")
    parser.add_argument("--pair", action="append", type=pair_argument, default=[], metavar="A/B",
                        help="print the coupling between A and B (repeatable)")
    args = parser.parse_args()
    if not args.nets and not args.pair:
        parser.error("name at least one net or pair")
    try:
        lines = measure(args.netlist.read_text(), args.nets, args.pair)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        sys.exit(f"Error: {args.netlist}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
