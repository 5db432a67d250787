#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger device each."""
import argparse
import re
import sys

PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    nets, model, parameters = fields[1:5], fields[5], {}
    for field in fields[6:]:
        match = PARAMETER.match(field.lower())
        if not match:
            raise ValueError(f"unreadable parameter '{field}' in: {line}")
        parameters[match.group(1)] = float(match.group(2))
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise ValueError(f"device without {', '.join(missing)}: {line}")
    if set(parameters) - set(SUMMED) - {"l", "nf"}:
        raise ValueError(f"device with a parameter this merge does not handle: {line}")
    return fields[0], nets, model, parameters


def merge(text):
    output, groups, order = [], {}, []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet" not in line:
            output.append(("line", line))
            continue
        name, (drain, gate, source, body), model, parameters = parse_mos(line)

        # drain and source sorted, their junctions swapped with them
        if source < drain:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (model, parameters["l"], drain, gate, source, body)
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{k: 0.0 for k in SUMMED}}
            output.append(("device", key))
            order.append(key)
        group = groups[key]
        group["nf"] += int(parameters.get("nf", 1))
        for k in SUMMED:
            group[k] += parameters[k]

    lines = []
    for kind, item in output:
        if kind == "line":
            lines.append(item)
            continue
        model, length, drain, gate, source, body = item
        group = groups[item]
        sizes = " ".join(f"{k}={group[k]:.6g}" for k in ("ad", "pd", "as", "ps"))
        lines.append(f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} "
                     f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}")
    return "\n".join(lines) + "\n", len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise ValueError("no .subckt in the netlist")
        merged, count = merge(text)
    except (OSError, ValueError) as error:
        sys.exit(f"Error: {args.netlist}: {error}")
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"{count} devices written to {args.output}")


if __name__ == "__main__":
    main()
