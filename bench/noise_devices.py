"""Device contributions to each noise term, the switch correction, the first-order floors and input_uv."""

import math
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
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

AMPLIFIERS = ("xc.xap.", "xc.xan.")
SWITCHES = ("xc.xnet.",)
PAIR = ("xm1", "xm2")
LOAD = ("xm7", "xm8")

BOLTZMANN = 1.380649e-23
GAMMA = 0.65

# figures of the deck that the correction and the floors need
DECK_FIGURES = ("temperature_c", "unit_cap_ff", "charge_factor", "beta_d", "cc_pf", "cr_tot_pf",
                "known_ratio", "amplify_uv", "phase1_charge_uv")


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


def read_log(path):
    """The deck's 'name = number' figures. A deck that reported an error gives none."""
    with open(path) as log:
        lines = log.read().splitlines()
    errors = [line.strip() for line in lines if line.lstrip().startswith("Error")]
    if errors:
        raise ValueError(f"{path}: the deck reported '{errors[0]}'")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in DECK_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    for name in DECK_FIGURES:
        if name != "temperature_c" and not figures[name] > 0:
            raise ValueError(f"{path}: {name} = {figures[name]} is not positive")
    return figures


def alpha(powers):
    """Noise power of the first stage's load over the pair's, both amplifiers."""
    def devices(names):
        return sum(powers.get(amplifier + name, 0.0) for amplifier in AMPLIFIERS for name in names)

    pair = devices(PAIR)
    if pair <= 0:
        raise ValueError("no noise from the input pair")
    return devices(LOAD) / pair


def floors(figures, load_ratio, gamma=GAMMA):
    """First-order floor of each term in uV: phase 2, phase 1 and the switches' kT/C."""
    kt = BOLTZMANN * (figures["temperature_c"] + 273.15)
    excess = gamma * (1 + load_ratio)
    factor = figures["charge_factor"]
    sampling = 4 * figures["unit_cap_ff"] * 1e-15

    phase2 = kt * excess / (figures["beta_d"] * figures["cc_pf"] * 1e-12)
    phase1 = factor ** 2 * 4 * kt * excess / (figures["cr_tot_pf"] * 1e-12)

    # kT/C of the charge on both virtual grounds, referred through the sampling units
    switches = 2 * kt * factor / sampling
    return {name: 1e6 * math.sqrt(power)
            for name, power in (("phase2", phase2), ("phase1", phase1), ("switch", switches))}


def corrected(figures, switch_uv):
    """Switch term and input_uv with the switches scaled to full kT/C, in uV."""
    ratio = figures["known_ratio"]
    if switch_uv > figures["phase1_charge_uv"]:
        raise ValueError(f"switch share {switch_uv:.1f} uV above the phase-1 charge term "
                         f"{figures['phase1_charge_uv']:.1f} uV")
    switch_power = switch_uv ** 2 / ratio
    charge_power = figures["phase1_charge_uv"] ** 2 + switch_power - switch_uv ** 2
    return {
        "switch": math.sqrt(switch_power),
        "charge": math.sqrt(charge_power),
        "input": math.sqrt(figures["amplify_uv"] ** 2 + charge_power),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    failed = False
    breakdown = {}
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
        breakdown[label] = powers
        ranked = ", ".join(f"{device} {value:.1f} uV" for device, value in largest(powers, factor))
        print(f"{label} largest devices: {ranked}")
        tag = label.replace(" ", "")
        print(f"{tag}_amplifier_uv = {share(powers, factor, AMPLIFIERS):.3f}")
        if label == "phase 1":
            print(f"phase1_switch_uv = {share(powers, factor, SWITCHES):.3f}")
    if failed:
        return 1

    try:
        figures = read_log(os.path.join(folder, "run.log"))
        load_ratio = alpha(breakdown["phase 2"])
        floor = floors(figures, load_ratio)
        estimate = corrected(figures, share(breakdown["phase 1"], 1.0, SWITCHES))
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    print(f"alpha = {load_ratio:.3f}")
    print(f"phase1_switch_corrected_uv = {estimate['switch']:.3f}")
    print(f"phase1_charge_corrected_uv = {estimate['charge']:.3f}")
    for term in ("phase2", "phase1", "switch"):
        print(f"floor_{term}_uv = {floor[term]:.3f}")
    print(f"floor_uv = {math.sqrt(sum(value ** 2 for value in floor.values())):.3f}")
    print(f"input_uv = {estimate['input']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
