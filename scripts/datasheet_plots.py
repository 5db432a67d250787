"""Generates doc/wake_up.png, doc/noise_breakdown.png and doc/residue_transfer.png from finished bench runs."""
import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import noise_devices  # noqa: E402
import residue_figures  # noqa: E402
from model.stage import ParameterError, Stage, StageParameters  # noqa: E402

VREF = 0.5
WAKE_COLUMNS = ("time", "v(en)", "v(ready)", "v(clk)", "v(ph2)", "v(lph1)", "v(voutp)", "v(voutn)", "v(vmid)")

# Device groups by instance name. The amplifiers' devices are named as in circuit/ota.spice,
# the switches are every device of the capacitor network (circuit/sc_network.spice).
AMPLIFIER_GROUPS = [
    ("input pair (M1, M2)", {"xm1", "xm2"}),
    ("mirror (M7, M8)", {"xm7", "xm8"}),
    ("cascodes (M3 to M6) and their bias", {"xm3", "xm4", "xm5", "xm6", "xmrs", "xmrp", "xmrc", "xmrn",
                                            "xmns", "xmnb", "xmnboff"}),
    ("second stage (M9, M10) and its bias line", {"xm9", "xm10", "xmpark", "xmqs", "xmqn", "xmqnoff", "xmqk",
                                                  "xmpb2", "xmpb2off", "xrpb", "xmbypp", "xmbypn"}),
    ("compensation and reset (Rz, MCR, Rcr)", {"xrz", "xmcr", "xrcr"}),
    ("tail, bias and enable", {"xmt", "xmpb", "xmpbp", "xmhdr", "xmpoff", "xminvp", "xminvn", "xmo1off",
                               "xmrdyp", "xmrdyn"}),
]
BIAS = AMPLIFIER_GROUPS[-1][0]
SWITCHES = "capacitor network switches"
RESISTORS = "other resistors (Rr, source, ladder, bias)"
OTHER = "other devices"
AMPLIFIERS = ("xc.xap.", "xc.xan.")
PHASES = [
    ("noise_phase1.raw", 1.0, "phase 1, charge on the virtual grounds"),
    ("noise_phase2.raw", 0.5, "phase 2, amplification"),
]


class PlotError(Exception):
    pass


def run_folder(folder, needed):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    path = folder / needed
    if not path.is_file():
        raise PlotError(f"{path}: no such file; is {folder} a finished run of the right bench?")
    return path


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# wake-up

def wake_data(folder):
    path = run_folder(folder, "wake.data")
    table = residue_figures.read_table(path)
    missing = [name for name in WAKE_COLUMNS if name not in table]
    if missing:
        raise PlotError(f"{path}: columns missing: {', '.join(missing)}")
    time = table["time"]
    mid = float(np.median(table["v(vmid)"]))

    # the bench's own edges, found the same way
    def edge(name, rising, after):
        found = residue_figures.first_after(residue_figures.crossings(time, table[name], mid, rising), after)
        if found is None:
            raise PlotError(f"{path}: no {'rising' if rising else 'falling'} edge of {name} after {after * 1e9:.1f} ns")
        return found

    enable = edge("v(en)", True, time[0])
    ready = edge("v(ready)", True, enable)
    start = edge("v(ph2)", True, ready)
    first = edge("v(lph1)", False, start)
    end = edge("v(ph2)", False, first)
    return {"table": table, "mid": mid, "enable": enable, "ready": ready, "first": first, "end": end}


def plot_wake(wake, path):
    table = wake["table"]
    enable = wake["enable"]
    time = (table["time"] - enable) * 1e9
    output = (table["v(voutp)"] - table["v(voutn)"]) * 1e3
    ready = (wake["ready"] - enable) * 1e9
    first = (wake["first"] - enable) * 1e9
    stop = (wake["end"] - enable) * 1e9
    shown = (time >= -50) & (time <= stop + 30)

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6), gridspec_kw={"height_ratios": [1, 1, 1, 3]})
    supply = 2 * wake["mid"]
    for axis, name, color in zip(axes, ("en", "clk", "ready"), ("tab:blue", "tab:gray", "tab:green")):
        axis.plot(time[shown], table[f"v({name})"][shown], color=color, linewidth=1)
        axis.set_ylabel(f"{name} (V)")
        axis.set_ylim(-0.2 * supply, 1.2 * supply)
        axis.set_yticks([0, supply])

    residue = float(np.interp(first, time, output))
    axes[3].plot(time[shown], output[shown], color="tab:red", linewidth=1)
    axes[3].plot([first], [residue], "o", color="black", markersize=5)
    # the label goes to the side of the point away from the plot's edge
    axes[3].annotate(f"first residue {residue:.1f} mV\nat {first:.0f} ns", (first, residue),
                     xytext=(-10, -40 if residue > 0 else 18), textcoords="offset points", ha="right")
    axes[3].set_ylabel("voutp − voutn (mV)")
    axes[3].set_xlabel("time after en rises (ns)")
    axes[3].set_xlim(-50, stop + 30)

    for axis in axes:
        axis.axvline(ready, color="tab:green", linestyle="--", linewidth=0.8)
        axis.axvline(first, color="black", linestyle=":", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    axes[2].text(ready, 0.5 * supply, f"ready {ready:.0f} ns ", ha="right", va="center", fontsize=9)
    figure.suptitle("Wake-up at the typical corner, constant input x = +0.5 V")
    figure.tight_layout()
    save(figure, path)


# noise

def device_group(device):
    if device.startswith(AMPLIFIERS):
        name = device.split(".")[-1]
        for label, names in AMPLIFIER_GROUPS:
            if name in names:
                return label
        return RESISTORS if name.startswith("xr") else OTHER
    if device.startswith("xc.xnet."):
        return SWITCHES
    if device.startswith("xbias.xr") or device.startswith("xlad.xr") or device.startswith("r"):
        return RESISTORS
    if device.startswith("xbias.") or device.startswith("xlad."):
        return BIAS
    return OTHER


def noise_data(folder):
    phases = []
    for file_name, factor, label in PHASES:
        path = run_folder(folder, file_name)
        try:
            powers = noise_devices.device_powers(noise_devices.read_raw(path))
        except ValueError as error:
            raise PlotError(str(error)) from None
        if len(powers) < 3:
            raise PlotError(f"{path}: fewer than three noise sources")
        groups = {}
        for device, power in powers.items():
            group = device_group(device)
            groups[group] = groups.get(group, 0.0) + power * factor ** 2
        phases.append((label, groups))
    return phases


def plot_noise(phases, path):
    labels = [label for label, _ in AMPLIFIER_GROUPS] + [SWITCHES, RESISTORS]
    if any(groups.get(OTHER, 0.0) > 0 for _, groups in phases):
        labels.append(OTHER)
    totals = [1e6 * sum(groups.values()) ** 0.5 for _, groups in phases]
    overall = float(np.hypot(*totals))

    figure, axis = plt.subplots(figsize=(8, 5.6))
    rows = np.arange(len(labels))[::-1]
    height = 0.38
    for index, ((label, groups), total, color) in enumerate(zip(phases, totals, ("tab:blue", "tab:orange"))):
        values = np.array([groups.get(name, 0.0) * 1e12 for name in labels])
        axis.barh(rows + (0.5 - index) * height, values, height, color=color,
                  label=f"{label}: {total:.0f} uV rms")
    axis.set_yticks(rows)
    axis.set_yticklabels(labels)
    axis.set_xlabel("input-referred noise power (uV²)")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(-0.35, -0.13), frameon=False,
                title=f"both phases: {overall:.0f} uV rms", alignment="left")
    figure.text(0.98, 0.02, "integrated from 10 kHz\nto 100 GHz (phase 1)\nand 10 GHz (phase 2)",
                ha="right", va="bottom", fontsize=8, color="dimgray")
    axis.set_title("Input-referred noise by phase and device group\n"
                   "estimate from .noise at the typical corner, 70 C")
    figure.tight_layout()
    save(figure, path)


# residue transfer

def model_data(folder):
    data = run_folder(folder, "model.data")
    parameters = run_folder(folder, "stage_parameters.json")
    found = residue_figures.conversions(residue_figures.read_table(data), VREF)
    if not found:
        raise PlotError(f"{data}: no conversion after ready")
    return found, Stage(StageParameters.from_json(parameters))


def plot_residue(found, stage, path):
    x = np.linspace(-0.5, 0.5, 2001)
    decisions = stage.decide(x)
    line = stage.residue(x, decisions)
    # break the line where the decision steps, so the jumps are not drawn as slopes
    line[1:][decisions[1:] != decisions[:-1]] = np.nan

    inputs = np.array([one["x"] for one in found])
    taken = np.array([one["d"] for one in found])
    measured = np.array([one["residue"] for one in found])
    difference = (measured - stage.residue(inputs, taken)) * 1e3

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(x, line, color="tab:blue", linewidth=1.2, label="model")
    upper.plot(inputs, measured, "o", color="tab:red", markersize=5, label="transistors")
    upper.set_ylabel("residue voutp − voutn (V)")
    upper.legend(loc="upper left")
    upper.grid(True, alpha=0.3)
    upper.set_title("Residue transfer at the typical corner, transistors and model")

    lower.axhline(0, color="gray", linewidth=0.8)
    lower.plot(inputs, difference, "o", color="tab:red", markersize=5)
    lower.set_ylabel("transistors − model (mV)")
    lower.set_xlabel("differential input x (V)")
    lower.set_xlim(-0.5, 0.5)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", help="run folder of the wake bench")
    parser.add_argument("--noise", help="run folder of the noise bench at 70 C")
    parser.add_argument("--model", help="run folder of the model bench")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures (default doc/)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    # read every run first, so that a bad one leaves no picture behind
    try:
        if not (arguments.wake or arguments.noise or arguments.model):
            raise PlotError("no run folder given (--wake, --noise, --model)")
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
        wake = wake_data(arguments.wake) if arguments.wake else None
        noise = noise_data(arguments.noise) if arguments.noise else None
        model = model_data(arguments.model) if arguments.model else None
    except (PlotError, residue_figures.BenchError, ParameterError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    if wake:
        plot_wake(wake, out / "wake_up.png")
    if noise:
        plot_noise(noise, out / "noise_breakdown.png")
    if model:
        plot_residue(*model, out / "residue_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
