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


READ_LEAD = 0.5e-9

COLUMNS = ("v(clk)", "v(ph2)", "v(lph1)", "v(voutp)", "v(voutn)", "v(vinp)", "v(vinn)", "v(dhi)", "v(dlo)",
           "v(ldhi)", "v(ldlo)", "v(ready)", "v(xdut.xph.timeout_fall)", "v(xdut.xph.done_both)", "v(xdut.vgp)",
           "v(xdut.vgn)", "v(vmid)")

# the amplifiers' tail bias lines, which only the residue bench saves
BIAS_COLUMNS = ("v(xdut.ibias1)", "v(xdut.ibias2)")

FULL_SCALE = 0.5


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
        # The load's own sampling edge couples onto our outputs through its switches for about
        # 0.1 ns before lph1 crosses mid-rail, so the residue is read just ahead of that edge.
        held = read - READ_LEAD
        outp, outn = value_at(time, table["v(voutp)"], held), value_at(time, table["v(voutn)"], held)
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


def over_range(found):
    return [one for one in found if abs(one["x"]) > FULL_SCALE]


def judged(found):
    """Conversions held to the residue error: a residue above 50 mV from an input within full scale."""
    return [one for one in found if abs(one["ideal"]) > 0.05 and abs(one["x"]) <= FULL_SCALE]


def check_schedule(found):
    """The conversions that the figures rely on, each of which fails loudly when it is missing."""
    signals = judged(found)
    for sign, name in ((1, "positive"), (-1, "negative")):
        if not any(sign * previous["ideal"] > 0.3 and one in signals and abs(one["ideal"]) < 0.15
                   for previous, one in zip(found, found[1:])):
            raise BenchError(f"no small residue follows a large {name} one")
    if not over_range(found):
        raise BenchError("no over-range input")
    for previous, one in zip(found, found[1:] + [None]):
        if abs(previous["x"]) > FULL_SCALE and (one is None or one not in signals):
            raise BenchError(f"the over-range input at {previous['sample'] * 1e9:.1f} ns is not followed "
                             "by a judged conversion")
    for d in (1, 0, -1):
        for sign in (1, -1):
            if not any(one["d"] == d and 0.05 < sign * one["ideal"] < 0.15 for one in signals):
                raise BenchError(f"no residue near {sign * 0.1:+.1f} V in the decision region d = {d:+d}")


def common_mode_steps(found, nominal):
    """The conversions above and below the nominal common mode, at the same or the mirrored input.

    The output common mode is even in x for a symmetric stage, so steps at x and -x give a
    clean common-mode gain.
    """
    steps = [one for one in found if abs(one["common"] - nominal) > 25e-3]
    high = max(steps, key=lambda one: one["common"], default=None)
    low = min(steps, key=lambda one: one["common"], default=None)
    if high is None or high["common"] < nominal or low["common"] > nominal:
        raise BenchError("the common-mode steps do not lie on both sides of the nominal common mode")
    if abs(abs(high["x"]) - abs(low["x"])) > 2e-3 or abs(high["d"]) != abs(low["d"]):
        raise BenchError(f"the common-mode steps are at x = {high['x']:+.4f} and {low['x']:+.4f} V, "
                         "neither the same input nor its mirror")
    return high, low


def figures(found, vref, expect):
    if len(found) != expect:
        raise BenchError(f"{len(found)} conversions found after ready, not {expect}")
    # the first conversion after ready counts too, as the specification's wake row asks
    nominal = float(np.median([one["common"] for one in found]))
    zeros = zero_inputs(found)
    signals = judged(found)
    if not zeros or not signals:
        raise BenchError("no zero-input conversion at the nominal common mode, or no signal conversion")
    settling = reset_errors(found, zeros[0])
    if not settling:
        raise BenchError("no conversion follows a large residue, so the reset settling is not seen")
    check_schedule(found)
    high, low = common_mode_steps(found, nominal)
    offset = zeros[0]["residue"]
    errors = [abs(one["residue"] - offset - one["ideal"]) / abs(one["ideal"]) for one in signals]
    wrong = sum(1 for one in found if (want := expected_decision(one["ideal"])) is not None and one["next_d"] != want)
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


def bias_kicks(table, found):
    """ibias1 - ibias2 at each sampling instant, against its value at the zero-input conversion."""
    missing = [name for name in BIAS_COLUMNS if name not in table]
    if missing:
        raise BenchError(f"waveforms missing: {', '.join(missing)}")
    zeros = zero_inputs(found)
    if not zeros:
        raise BenchError("no zero-input conversion to take the bias lines against")
    time, first, second = table["time"], table["v(xdut.ibias1)"], table["v(xdut.ibias2)"]

    def difference(one):
        return value_at(time, first, one["sample"]) - value_at(time, second, one["sample"])

    reference = difference(zeros[0])
    return [(one, difference(one) - reference) for one in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: residue.data in $SIGNOFF_DIR)")
    parser.add_argument("--vref", type=float, default=0.5)
    parser.add_argument("--expect", type=int, default=9, help="conversions after ready")
    arguments = parser.parse_args(argv)
    path = arguments.data or (Path(os.environ.get("SIGNOFF_DIR", ".")) / "residue.data")
    try:
        table = read_table(path)
        found = conversions(table, arguments.vref)
        result = figures(found, arguments.vref, arguments.expect)
        kicks = bias_kicks(table, found)
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    result["bias_kick_mv"] = 1e3 * max(abs(kick) for _, kick in kicks)

    for one, kick in kicks:
        note = ", over range, left out of error_pct" if abs(one["x"]) > FULL_SCALE else ""
        print(f"# {one['sample'] * 1e9:.1f} ns: x={one['x']:+.4f} cm={one['common']:.4f} d={one['d']:+d} "
              f"residue={one['residue']:+.5f} ideal={one['ideal']:+.5f} next_d={one['next_d']:+d} "
              f"amplify={one['amplify'] * 1e9:.2f} ns bias_kick={kick * 1e3:+.4f} mV{note}")
    reference = zero_inputs(found)[0]
    for one, previous, share in reset_errors(found, reference):
        print(f"# reset error on vg at {one['sample'] * 1e9:.1f} ns: {(one['vg'] - reference['vg']) * 1e6:+.1f} uV, "
              f"{100 * share:.4f}% of the previous residue ({previous['ideal']:+.3f} V)")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
