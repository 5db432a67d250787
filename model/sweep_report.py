#!/usr/bin/env python3
"""Markdown tables of the longer sweeps, from the run folders of `make transfer` and `make pipeline-corners`."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CONVERSION = re.compile(r"^# x=(\S+) d=(\S+) transistors=(\S+) model=(\S+) difference=(\S+) mV$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


def logs(folder, bench):
    """command.log of every run of bench under a signoff sim output folder, by corner."""
    found = {}
    for path in sorted(Path(folder).glob(f"spec/{bench}/*/command.log")):
        found[path.parent.name] = path.read_text(errors="replace")
    if not found:
        raise ReportError(f"{folder}: no run of bench {bench}")
    return found


def figures(text, where):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"{where}: figure line {line!r} is not a number") from None
    if "residue_rms_mv" not in values:
        raise ReportError(f"{where}: no residue_rms_mv, the run failed")
    return values


def transfer(folder, runs=8):
    rows = []
    for index in range(runs):
        for corner, text in logs(folder, f"transfer_{index}").items():
            figures(text, f"transfer_{index} {corner}")
            for line in text.splitlines():
                match = CONVERSION.match(line.strip())
                if match:
                    rows.append(tuple(float(word) for word in match.groups()))
    if len(rows) != 12 * runs:
        raise ReportError(f"{len(rows)} conversions found, not {12 * runs}")
    rows.sort()
    differences = np.array([row[4] for row in rows])
    out = [f"{len(rows)} conversions, model against transistors: {np.sqrt(np.mean(differences ** 2)):.3f} mV rms, "
           f"worst {np.abs(differences).max():.3f} mV", "",
           "| x (V) | d | Transistors (mV) | Model (mV) | Difference (mV) |", "|---|---|---|---|---|"]
    for x, d, transistors, model, difference in rows:
        out.append(f"| {x:+.4f} | {int(d):+d} | {1e3 * transistors:+.2f} | {1e3 * model:+.2f} | {difference:+.3f} |")
    return "\n".join(out)


def linearity(folder):
    out = ["| Corner | Model against transistors (mV rms) | Stage noise (uV) | SNDR (dB) | Worst DNL (LSB) "
           "| Worst INL (LSB) |", "|---|---|---|---|---|---|"]
    for corner, text in logs(folder, "linearity").items():
        values = figures(text, f"linearity {corner}")
        missing = [name for name in ("noise_uv", "sndr_db", "dnl_lsb", "inl_lsb") if name not in values]
        if missing:
            raise ReportError(f"linearity {corner}: no {', '.join(missing)}")
        out.append(f"| {corner} | {values['residue_rms_mv']:.3f} | {values['noise_uv']:.0f} | "
                   f"{values['sndr_db']:.2f} | {values['dnl_lsb']:.3f} | {values['inl_lsb']:.3f} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["transfer", "linearity"])
    parser.add_argument("folder", help="the --out folder of signoff sim")
    arguments = parser.parse_args(argv)
    try:
        print(transfer(arguments.folder) if arguments.sweep == "transfer" else linearity(arguments.folder))
    except (ReportError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
