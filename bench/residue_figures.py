#!/usr/bin/env python3
"""Figures of the residue bench, from the waveforms that bench/residue.sp writes."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; the deck did not write its waveforms")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise BenchError(f"{path}: the first line names no columns (time first)")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: {len(rows)} rows, or rows of the wrong length")
    data = np.array(rows).T
    return {name.lower(): column for name, column in zip(names, data)}


COLUMNS = ("v(clk)", "v(ph2)", "v(lph1)", "v(voutp)", "v(voutn)", "v(vinp)", "v(vinn)", "v(dhi)", "v(dlo)",
           "v(ldhi)", "v(ldlo)", "v(ready)", "v(xdut.xph.timeout_fall)", "v(xdut.xph.done_both)", "v(xdut.vgp)",
           "v(xdut.vgn)", "v(vmid)")


def crossings(time, signal, level, rising):
    """Times where the signal crosses level upward (rising) or downward, linearly interpolated."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(found)


def first_after(times, start, stop=math.inf):
    later = times[(times > start) & (times < stop)]
    return later[0] if len(later) else None


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def decision(high, low, threshold):
    """d = dhi - dlo, with both high taken as +1."""
    if high > threshold:
        return 1
    return -1 if low > threshold else 0


def expected_decision(residue, threshold=0.125, guard=0.03):
    """The next stage's decision on a residue, or None within the guard band of a threshold."""
    if min(abs(residue - threshold), abs(residue + threshold)) < guard:
        return None
    return 1 if residue > threshold else (-1 if residue < -threshold else 0)


def conversions(table, vref):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise BenchError(f"waveforms missing: {', '.join(missing)}")
    time = table["time"]
    mid = float(np.median(table["v(vmid)"]))
    clock_falls = crossings(time, table["v(clk)"], mid, False)
    ph2_rises = crossings(time, table["v(ph2)"], mid, True)
    ph2_falls = crossings(time, table["v(ph2)"], mid, False)
    reads = crossings(time, table["v(lph1)"], mid, False)
    timeouts = crossings(time, table["v(xdut.xph.timeout_fall)"], mid, True)
    dones = crossings(time, table["v(xdut.xph.done_both)"], mid, True)
    ready = crossings(time, table["v(ready)"], mid, True)
    if not len(ready):
        raise BenchError("ready never rose")
    found = []
    for sample in clock_falls[clock_falls > ready[0]]:
        start = first_after(ph2_rises, sample)
        read = first_after(reads, start) if start is not None else None
        if read is None:
            continue
        stop = first_after(ph2_falls, read)
        timeout = first_after(timeouts, sample, read)
        done = first_after(dones, sample, read)
        if stop is None or timeout is None:
            raise BenchError(f"conversion sampled at {sample * 1e9:.1f} ns: ph2 never fell or the timeout never rose")
        if done is None:
            raise BenchError(f"conversion sampled at {sample * 1e9:.1f} ns: the comparators never both signalled done")
        x = value_at(time, table["v(vinp)"], sample) - value_at(time, table["v(vinn)"], sample)
        common = (value_at(time, table["v(vinp)"], sample) + value_at(time, table["v(vinn)"], sample)) / 2
        outp, outn = value_at(time, table["v(voutp)"], read), value_at(time, table["v(voutn)"], read)
        taken = decision(value_at(time, table["v(dhi)"], read), value_at(time, table["v(dlo)"], read), mid)
        settled = read + 20e-9
        next_taken = decision(value_at(time, table["v(ldhi)"], settled), value_at(time, table["v(ldlo)"], settled), mid)
        found.append({
            "sample": sample, "x": x, "common": common, "d": taken,
            "residue": outp - outn, "output_common": (outp + outn) / 2,
            "ideal": 2 * x - taken * vref, "next_d": next_taken,
            "amplify": read - start, "width": stop - start, "margin": timeout - done,
            "vg": value_at(time, table["v(xdut.vgp)"], sample) - value_at(time, table["v(xdut.vgn)"], sample),
        })
    return found


def zero_inputs(body):
    """Conversions at zero input and the nominal common mode."""
    nominal = float(np.median([one["common"] for one in body]))
    return [one for one in body if abs(one["x"]) < 2e-3 and abs(one["common"] - nominal) < 10e-3]


def reset_errors(found, reference):
    """What the reset leaves on vg, as a share of the previous conversion's ideal residue.

    The differential vg where the clock falls is taken against that of the reference conversion
    (zero input after zero input, so nothing is left to settle). It is read there, before ph1
    moves, because from the first movement of ph1 on vg also carries the switches' own charge,
    which depends on the input. Only conversions that follow a residue above 50 mV are judged.
    """
    shares = []
    for previous, one in zip(found, found[1:]):
        if abs(previous["ideal"]) > 0.05:
            shares.append((one, previous, abs(one["vg"] - reference["vg"]) / abs(previous["ideal"])))
    return shares


def figures(found, vref, expect):
    if len(found) != expect:
        raise BenchError(f"{len(found)} conversions found after ready, not {expect}")
    # the first conversion after ready counts too, as the specification's wake row asks
    nominal = float(np.median([one["common"] for one in found]))
    zeros = zero_inputs(found)
    steps = [one for one in found if abs(one["x"]) < 2e-3 and abs(one["common"] - nominal) > 25e-3]
    signals = [one for one in found if abs(one["ideal"]) > 0.05]
    if not zeros or not signals:
        raise BenchError("no zero-input conversion at the nominal common mode, or no signal conversion")
    high = max(steps, key=lambda one: one["common"], default=None)
    low = min(steps, key=lambda one: one["common"], default=None)
    if high is None or high["common"] < nominal or low["common"] > nominal:
        raise BenchError("the common-mode steps do not lie on both sides of the nominal common mode")
    offset = zeros[0]["residue"]
    errors = [abs(one["residue"] - offset - one["ideal"]) / abs(one["ideal"]) for one in signals]
    wrong = sum(1 for one in found if (want := expected_decision(one["ideal"])) is not None and one["next_d"] != want)
    settling = reset_errors(found, zeros[0])
    if not settling:
        raise BenchError("no conversion follows a large residue, so the reset settling is not seen")
    return {
        "error_pct": 100 * max(errors),
        "offset_mv": 1e3 * abs(offset),
        "cm_gain": (high["output_common"] - low["output_common"]) / (high["common"] - low["common"]),
        "ph2_width_ns": 1e9 * min(one["width"] for one in found),
        "decision_margin_ns": 1e9 * min(one["margin"] for one in found),
        "amplify_min_ns": 1e9 * min(one["amplify"] for one in found),
        "amplify_max_ns": 1e9 * max(one["amplify"] for one in found),
        "next_stage_wrong": wrong,
        "reset_error_pct": 100 * max(share for _, _, share in settling),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: residue.data in $SIGNOFF_DIR)")
    parser.add_argument("--vref", type=float, default=0.5)
    parser.add_argument("--expect", type=int, default=7, help="conversions after ready")
    parser.add_argument("--list", action="store_true", help="print every conversion too")
    arguments = parser.parse_args(argv)
    path = arguments.data or (Path(os.environ.get("SIGNOFF_DIR", ".")) / "residue.data")
    try:
        found = conversions(read_table(path), arguments.vref)
        result = figures(found, arguments.vref, arguments.expect)
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if arguments.list:
        for one in found:
            print(f"# x={one['x']:+.4f} cm={one['common']:.4f} d={one['d']:+d} residue={one['residue']:+.5f} "
                  f"ideal={one['ideal']:+.5f} next_d={one['next_d']:+d} amplify={one['amplify'] * 1e9:.2f} ns")
    reference = zero_inputs(found)[0]
    for one, previous, share in reset_errors(found, reference):
        print(f"# reset error on vg at {one['sample'] * 1e9:.1f} ns: {(one['vg'] - reference['vg']) * 1e6:+.1f} uV, "
              f"{100 * share:.4f}% of the previous residue ({previous['ideal']:+.3f} V)")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
