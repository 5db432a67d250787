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


def read_caps(text, ties=None):
    """Capacitance between each pair of nets, in F, keyed by the sorted pair.

    ties maps a net onto the net it is joined to outside the cell, so couplings between the
    two vanish and the rest add up on the joined net.
    """
    ties = {other.lower(): kept.lower() for other, kept in (ties or {}).items()}
    pairs = defaultdict(float)
    for line in logical_lines(text):
        fields = line.split(";")[0].split()
        if not fields or not fields[0][0] in "Cc" or fields[0].startswith("*"):
            continue
        if len(fields) < 4 or any("=" not in f for f in fields[4:]):
            raise ValueError(f"capacitor this script cannot read: {line}")
        a, b = (ties.get(net.lower(), net.lower()) for net in fields[1:3])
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


def figures(text, nets, couplings, ties=None):
    """(name, F) for each net's total and each pair's coupling, in the order asked."""
    pairs = read_caps(text, ties)
    total = totals(pairs)
    tied = {n.lower() for n in (ties or {})}
    wanted = [n.lower() for n in nets] + [n.lower() for pair in couplings for n in pair]
    joined = sorted({n for n in wanted if n in tied})
    if joined:
        raise ValueError("net tied to another, name the kept one: " + ", ".join(joined))
    unknown = sorted({n for n in wanted if n not in total})
    if unknown:
        raise ValueError("no capacitor touches net " + ", ".join(unknown))

    found = [(net, total[net.lower()]) for net in nets]
    for a, b in couplings:
        found.append((f"{a}/{b}", pairs.get(tuple(sorted((a.lower(), b.lower()))), 0.0)))
    return found


def lines(found):
    """Lines 'name = fF' for figures as figures() gives them."""
    return [f"{name} = {c * 1e15:.3f}" for name, c in found]


def measure(text, nets, couplings, ties=None):
    """Lines 'name = fF' for each net's total and each pair's coupling."""
    return lines(figures(text, nets, couplings, ties))


def spice_params(found, source):
    """An include with one .param a figure, wire_NET or wire_A_B, in fF."""
    lines = [f"* wire capacitance from {source}, written by wire_caps.py"]
    for name, c in found:
        lines.append(f".param wire_{re.sub(r'[^a-z0-9_]', '_', name.lower())} = {c * 1e15:.3f}f")
    return "\n".join(lines) + "\n"


def pair_argument(text):
    parts = text.split("/")
    if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
        raise argparse.ArgumentTypeError(f"a pair is two different nets as A/B, not '{text}'")
    return tuple(parts)


def tie_argument(text):
    parts = text.split("=")
    if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
        raise argparse.ArgumentTypeError(f"a tie is two different nets as KEPT=OTHER, not '{text}'")
    return tuple(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets whose total wire capacitance is printed")
    parser.add_argument("--pair", action="append", type=pair_argument, default=[], metavar="A/B",
                        help="print the coupling between A and B (repeatable)")
    parser.add_argument("--tie", action="append", type=tie_argument, default=[], metavar="KEPT=OTHER",
                        help="count OTHER as part of KEPT, as the cell's user joins them (repeatable)")
    parser.add_argument("--spice", type=Path, metavar="FILE",
                        help="write the figures as .param lines to FILE instead of printing them")
    args = parser.parse_intermixed_args()
    if not args.nets and not args.pair:
        parser.error("name at least one net or pair")

    # A stale include would hand a deck the old layout's figures, so it goes before anything is read.
    if args.spice:
        args.spice.unlink(missing_ok=True)
    ties = {other: kept for kept, other in args.tie}
    try:
        found = figures(args.netlist.read_text(), args.nets, args.pair, ties)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        sys.exit(f"Error: {args.netlist}: {error}")

    if args.spice:
        args.spice.write_text(spice_params(found, args.netlist.name))
    else:
        print("\n".join(lines(found)))


if __name__ == "__main__":
    main()
