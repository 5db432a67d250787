"""Largest device contributions to each noise term, from the integrated noise that bench/noise.sp writes."""

import os
import re
import sys

# Each term's raw file, the factor from its output to the input, and its label.
TERMS = [
    ("noise_phase2.raw", 0.5, "phase 2"),
    ("noise_phase1.raw", 1.0, "phase 1"),
]

MOS_TOTAL = re.compile(r"^onoise_total\.m\.(.+)\.m[^.]+$")
RESISTOR_ELEMENT = re.compile(r"^onoise_total_r\.(.+)\.r[a-z]+$")
TOP_RESISTOR = re.compile(r"^onoise_total_(r[a-z0-9_]+)$")


def read_raw(path):
    """Names and values of a one-point ASCII raw file, as a dict."""
    with open(path) as raw:
        lines = raw.read().splitlines()
    if "Plotname: Integrated Noise" not in lines:
        raise ValueError(f"{path}: not an integrated noise plot")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file")
    if points != 1:
        raise ValueError(f"{path}: {points} points, expected one integrated point")
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise ValueError(f"{path}: {len(fields) - 1} values for {count} variables")
    values = [float(field) for field in fields[1:]]
    table = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name)
        table[match.group(1) if match else name] = value
    return table


def device_powers(table):
    """Noise power of each device, summed over its noise elements."""
    powers = {}
    for name, value in table.items():
        if name.endswith("_thermal") or name.endswith("_1overf"):
            continue
        for pattern in (MOS_TOTAL, RESISTOR_ELEMENT, TOP_RESISTOR):
            match = pattern.match(name)
            if match:
                device = match.group(1)
                powers[device] = powers.get(device, 0.0) + value * value
                break
    return powers


def largest(powers, factor, count=3):
    """The count largest devices as (name, input-referred uV), largest first."""
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device, 1e6 * factor * power ** 0.5) for device, power in ranked]


def share(powers, factor, prefixes):
    """Input-referred uV of the devices under the given instance prefixes."""
    total = sum(power for device, power in powers.items() if device.startswith(prefixes))
    return 1e6 * factor * total ** 0.5


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    failed = False
    for file_name, factor, label in TERMS:
        path = os.path.join(folder, file_name)
        try:
            powers = device_powers(read_raw(path))
        except (OSError, ValueError) as error:
            print(f"Error: {error}")
            failed = True
            continue
        if len(powers) < 3:
            print(f"Error: {path} holds fewer than three devices")
            failed = True
            continue
        ranked = ", ".join(f"{device} {value:.1f} uV" for device, value in largest(powers, factor))
        print(f"{label} largest devices: {ranked}")
        tag = label.replace(" ", "")
        print(f"{tag}_amplifier_uv = {share(powers, factor, ('xc.xap.', 'xc.xan.')):.3f}")
        if label == "phase 1":
            print(f"phase1_switch_uv = {share(powers, factor, ('xc.xnet.',)):.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
