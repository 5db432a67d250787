#!/usr/bin/env python3
"""Model bench: a deck a sample for the model's parameters and a transistor ramp, the noise bench's deck for the noise, then the comparison."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model.pipeline import Pipeline, coherent_sine, inl_dnl, sndr_db  # noqa: E402
from model.stage import ParameterError, Stage, StageParameters  # noqa: E402
import noise_devices  # noqa: E402
import residue_figures  # noqa: E402

DECK = ROOT / "bench" / "model.sp"
PARAMETER_DECK = ROOT / "bench" / "model_params.sp"
NOISE_DECK = ROOT / "bench" / "noise.sp"
STEP_AT = 20e-9
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CONVERSIONS = 13
SHORT_CONVERSIONS = 6
STAGES = 8
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# reference switch gate to the decisions that put VREF on the unit's bottom plate
GATE_RULES = {"p": {"gte": "d>=0", "pos": "d=+1", "ph2": "always"},
              "n": {"lte": "d<=0", "neg": "d=-1", "ph2": "always"}}


class BenchError(Exception):
    pass


# netlist

def subcircuits(text):
    """Each .subckt as (ports, element lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(cells, name, path, nets):
    """Kit devices under cell name as (path, model, nets), with the nets seen from the top."""
    ports, elements = cells[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for words in elements:
        if not words[0].lower().startswith("x"):
            continue
        fields = [w for w in words[1:] if "=" not in w]
        model = fields[-1].lower()
        connected = [mapping.get(n.lower(), f"{path}.{n.lower()}") for n in fields[:-1]]
        here = f"{path}.{words[0].lower()}"
        if model in cells:
            devices += flatten(cells, model, here, connected)
        elif model.startswith("sky130_fd_pr__"):
            devices.append((here, model, connected))
    return devices


def capacitor_units(netlist_texts, instance="xdut.xcore"):
    """The core's MIM units on the virtual grounds, each with its role and its ngspice name."""
    cells = {}
    for text in netlist_texts:
        cells.update(subcircuits(text))
    if "core" not in cells:
        raise BenchError("the netlist has no subcircuit core")
    ports = cells["core"][0]
    devices = flatten(cells, "core", instance, ports)
    switches = [(model, nets) for _, model, nets in devices if "fet" in model]
    units = []
    for path, model, nets in devices:
        if model != MIM or not ({"vgp", "vgn"} & set(nets[:2])):
            continue
        top = "vgp" if "vgp" in nets[:2] else "vgn"
        other = nets[1] if nets[0] == top else nets[0]
        side = top[-1]
        element = f"@c.{path}.c1[capacitance]"
        if other in ("fbp", "fbn"):
            role = "feedback_own" if other[-1] == side else "feedback_cross"
        else:
            gates = {nets[1] for _, nets in switches if other in (nets[0], nets[2]) and "vref" in (nets[0], nets[2])}
            rules = {GATE_RULES[side].get(gate) for gate in gates}
            if len(rules) != 1 or None in rules:
                raise BenchError(f"unit {path} on {top}: its reference switch gates are {sorted(gates)}")
            role = rules.pop()
        units.append({"path": path, "side": side, "role": role, "element": element})
    count = {side: sum(1 for u in units if u["side"] == side) for side in "pn"}
    if count != {"p": 8, "n": 8}:
        raise BenchError(f"expected 8 MIM units on each virtual ground, found {count}")
    return units


# deck

def kit_cells(texts, defined):
    """Text of the standard cells that texts use and the cells netlist does not define."""
    wanted = set()
    for text in texts:
        wanted |= {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)}
    wanted -= defined
    if not KIT_CELLS.is_file():
        raise BenchError(f"{KIT_CELLS}: the kit's cell netlist is missing")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", KIT_CELLS.read_text(), re.M | re.S | re.I):
        if match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(0)
    if set(found) != wanted:
        raise BenchError(f"cells not in the kit: {sorted(wanted - set(found))}")
    return "\n\n".join(found.values()) + "\n"


def insert(lines, marker, new):
    if marker not in lines:
        raise BenchError(f"{DECK}: no line {marker!r}")
    at = lines.index(marker)
    return lines[:at] + new + lines[at + 1:]


def shifted(body, shift):
    """The ramp's points moved by shift and wrapped into -0.48 to +0.48 V; the zero conversion stays."""
    if shift == 0:
        return body
    lines = []
    for line in body:
        if line.startswith(".param x") and not line.startswith(".param x0="):
            words = []
            for word in line.split()[1:]:
                name, value = word.split("=")
                moved = (float(value) + 0.48 + shift) % 0.96 - 0.48
                words.append(f"{name}={moved:.4f}")
            line = ".param " + " ".join(words)
        lines.append(line)
    return lines


def short_ramp(conversions):
    """Lines that end the ramp's transient after the first conversions, 15 ns past the last."""
    if not 1 < conversions <= CONVERSIONS:
        raise BenchError(f"{conversions} conversions, the ramp holds 2 to {CONVERSIONS}")
    if conversions == CONVERSIONS:
        return []
    return ["* short ramp", f"let tend = tend - {CONVERSIONS - conversions} * (50n + low)"]


def write_deck(folder, header, netlist, units, shift=0.0, conversions=CONVERSIONS):
    """run.sp for the stage and params.cir for the copies, which run.sp loads."""
    cells = Path(netlist).read_text()
    own = [ROOT / "circuit" / "residue_stage.spice", ROOT / "bench" / "next_stage.spice"]
    if not re.search(r"^\.subckt\s+sc_network\b", cells, re.M | re.I):
        own.insert(1, ROOT / "circuit" / "sc_network.spice")
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I)}
    texts = [DECK.read_text(), PARAMETER_DECK.read_text()] + [path.read_text() for path in own]
    (folder / "kit_cells.spice").write_text(kit_cells(texts, defined))
    includes = [f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}"]
    includes += [f".include {path}" for path in own]

    capacitors = []
    for index, unit in enumerate(units):
        capacitors.append(f"let capacitor_{index} = {unit['element']}")
        capacitors.append(f"echo capacitor {index} = $&capacitor_{index}")
    spares = []
    for stage in range(2, STAGES + 1):
        for index in range(len(units)):
            spares.append(f"let spare_{stage}_{index} = @c.xspare{stage}.xu{index + 1}.c1[capacitance]")
            spares.append(f"echo spare {stage}_{index} = $&spare_{stage}_{index}")
    body = shifted(DECK.read_text().split("\n"), shift)
    body = insert(body, "* @capacitors@", capacitors)
    body = insert(body, "* @spares@", spares)

    # reset must keep the sample's draw, or the capacitors read above are not the ramp's
    recheck = [f"let recheck = {units[0]['element']}", "echo recheck 0 = $&recheck"]
    body = insert(body, "* @recheck@", short_ramp(conversions) + recheck)
    (folder / "run.sp").write_text("\n".join([body[0], *includes, *body[1:]]))

    parameter_body = PARAMETER_DECK.read_text().split("\n")
    shared = includes[:3] + [f".include {path}" for path in own if path.name == "sc_network.spice"]
    (folder / "params.cir").write_text("\n".join([parameter_body[0], *shared, *parameter_body[1:]]))
    (folder / ".spiceinit").write_text(SPICEINIT)


def write_noise_deck(folder, header, netlist):
    """The noise bench's deck at this run's corner, with its includes made absolute."""
    lines = NOISE_DECK.read_text().split("\n")
    body = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = (NOISE_DECK.parent / match.group(1)).resolve()
            if not path.is_file():
                raise BenchError(f"{NOISE_DECK}: {path} is missing (make extracted writes the wire include)")
            line = f".include {path}"
        body.append(line)
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]))
    (folder / ".spiceinit").write_text(SPICEINIT)


def noise_estimate(folder):
    """Input-referred noise in V from a run of the noise bench's deck, as that bench gives input_uv.

    Both phases and the charge held on vg with the drawn wire, and the switches' share of the
    charge divided by the known-answer ratio in power, so that they count full kT/C.
    """
    try:
        phase1 = noise_devices.device_powers(noise_devices.read_raw(folder / "noise_phase1.raw"))
        figures = noise_devices.read_log(folder / "run.log")
        switches = noise_devices.share(phase1, 1.0, noise_devices.SWITCHES)
        if not switches > 0:
            raise ValueError("no switch noise in the phase-1 charge")
        estimate = noise_devices.corrected(figures, switches)
    except (OSError, ValueError) as error:
        raise BenchError(f"noise run: {error}") from None
    return 1e-6 * estimate["input"]


def run_deck(folder, minutes):
    # ngspice's notes on standard error land wherever its buffered output breaks, even inside
    # an echoed value, so they are kept in run.err and both files are searched for errors.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes,
                                    timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran over {minutes} minutes") from None
    text = (folder / "run.log").read_text(errors="replace")
    both = text + "\n" + (folder / "run.err").read_text(errors="replace")
    errors = [line for line in both.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise BenchError(f"ngspice exited with {status}: {'; '.join(errors[:3]) or 'see run.log and run.err'}")
    return text


def echoed(text, prefix):
    values = {}
    for name, value in re.findall(rf"^{prefix} (\S+) = (\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"run.log: {prefix} {name} reads {value!r}") from None
    return values


# parameter runs

def step_response(time, output, start, vref):
    """Slew rate and time constant of the copy's step from d = 0 to d = +1 at start."""
    before = np.interp(start - 1e-9, time, output)
    window = (time > start + 120e-9) & (time < start + 150e-9)
    if not window.any():
        raise BenchError("the transient ends before the copy's step has settled")
    after = float(np.mean(output[window]))
    if not 0.8 * vref < before - after < 1.2 * vref:
        raise BenchError(f"the copy's output stepped by {before - after:.3f} V, not about -VREF")
    rising = (time >= start) & (time <= start + 40e-9)
    slope = np.abs(np.gradient(output[rising], time[rising]))
    error = np.abs(output - after) / abs(before - after)
    times = []
    for share in (0.1, 0.01):
        later = np.nonzero((time > start) & (error > share))[0]
        if not len(later) or time[later[-1]] > start + 100e-9:
            raise BenchError(f"the copy's step does not settle to {share:.0%} within 100 ns")
        times.append(time[later[-1]])
    return float(slope.max()), (times[1] - times[0]) / math.log(10)


def threshold(time, clock, positive, negative, ramp, mid):
    """Input where a comparator copy's decision, positive above negative, turns high on the slow ramp."""
    ends = residue_figures.crossings(time, clock, mid, False)
    points = []
    for end in ends:
        sample = end - 1e-9
        high = np.interp(sample, time, positive) > np.interp(sample, time, negative)
        points.append((float(np.interp(sample, time, ramp)), bool(high)))
    if len(points) < 10:
        raise BenchError(f"only {len(points)} comparator decisions on the threshold ramp")
    flips = [i for i in range(1, len(points)) if points[i][1] != points[i - 1][1]]
    if len(flips) != 1 or points[0][1]:
        raise BenchError(f"the comparator decisions on the ramp flip {len(flips)} times, not once upward")
    return (points[flips[0] - 1][0] + points[flips[0]][0]) / 2


def network(units):
    """The StageParameters fields of the capacitor network, from units that carry their values."""
    fields = {}
    for side in "pn":
        fields[f"units_{side}"] = [(u["value"], u["role"]) for u in units
                                   if u["side"] == side and not u["role"].startswith("feedback")]
        for role in ("feedback_own", "feedback_cross"):
            fields[f"{role}_{side}"] = sum(u["value"] for u in units if u["side"] == side and u["role"] == role)
    return fields


def parameters(text, step, ramp, units, vref, common_mode, noise_input):
    """The stage's parameters from the log, the amplifier copy's step, the comparator copies' ramp and the noise run."""
    values = echoed(text, "param")
    needed = ("loop_gain_diff", "loop_gain_cm")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"run.log: no parameter {', '.join(missing)}")
    capacitors = echoed(text, "capacitor")
    if len(capacitors) != len(units):
        raise BenchError(f"run.log: {len(capacitors)} capacitor values for {len(units)} units")
    recheck = echoed(text, "recheck").get("0")
    if recheck is None or abs(recheck - capacitors["0"]) > 1e-6 * capacitors["0"]:
        raise BenchError(f"run.log: the first unit reads {recheck} F after the last reset and "
                         f"{capacitors['0']} F before it, so the mismatch draw changed")
    for index, unit in enumerate(units):
        unit["value"] = capacitors[str(index)]
        if not 0.1e-12 < unit["value"] < 1e-12:
            raise BenchError(f"unit {unit['path']} reads {unit['value']} F")

    capacitors = network(units)
    slew_rate, time_constant = step_response(step["time"], step["v(voutp_c)"] - step["v(voutn_c)"], STEP_AT, vref)
    time = ramp["time"]
    mid = float(np.median(ramp["v(vmid)"]))
    threshold_hi = threshold(time, ramp["v(cclk_t)"], ramp["v(dhi_t)"], ramp["v(dhi_bar_t)"], ramp["v(xhi_src)"], mid)
    threshold_lo = threshold(time, ramp["v(cclk_t)"], ramp["v(dlo_bar_t)"], ramp["v(dlo_t)"], ramp["v(xlo_src)"], mid)
    return StageParameters(
        vref=vref, common_mode=common_mode, **capacitors, loop_gain_diff=values["loop_gain_diff"], loop_gain_cm=values["loop_gain_cm"], offset=0.0,
        threshold_hi=threshold_hi, threshold_lo=threshold_lo,
        noise_input=noise_input, slew_rate=slew_rate,
        time_constant=time_constant, amplify_time=40e-9)


# comparison

def compare(found, fitted, conversions=CONVERSIONS):
    """Offset from the zero-input conversion, then the model against the ramp's residues."""
    if len(found) != conversions:
        raise BenchError(f"{len(found)} conversions after ready, not {conversions}")
    zero, ramp = found[0], found[1:]
    if abs(zero["x"]) > 2e-3:
        raise BenchError(f"the first conversion after ready is at x = {zero['x']:.4f} V, not zero")
    fitted.amplify_time = zero["amplify"]
    fitted.offset = zero["residue"] - float(Stage(fitted).residue(zero["x"], zero["d"]))
    stage = Stage(fitted)
    rows = [(one, float(stage.residue(one["x"], one["d"]))) for one in ramp]
    decisions = {one["d"] for one in ramp}
    if decisions != {-1, 0, 1}:
        raise BenchError(f"the ramp took only the decisions {sorted(decisions)}")
    differences = np.array([one["residue"] - model for one, model in rows])
    return rows, float(np.sqrt(np.mean(differences ** 2))), float(np.abs(differences).max())


def with_units(fitted, units, values):
    """The fitted stage on another draw of its 16 units, taken in the order of units."""
    drawn = [dict(unit, value=value) for unit, value in zip(units, values)]
    return StageParameters(**{**fitted.__dict__, **network(drawn)})


def pipeline_stages(text, fitted, units, seed):
    """Stage 1 as fitted, stages 2 to 8 on the deck's spare units, each with its own noise."""
    spares = echoed(text, "spare")
    stages = [Stage(fitted, np.random.default_rng([seed, 1]))]
    for number in range(2, STAGES + 1):
        values = [spares.get(f"{number}_{index}") for index in range(len(units))]
        if None in values:
            raise BenchError(f"run.log: spare capacitors of stage {number} missing")
        stages.append(Stage(with_units(fitted, units, values), np.random.default_rng([seed, number])))
    return stages


def sndr(stages, vref, samples=4096, cycles=1021):
    pipeline = Pipeline(stages, vref)
    codes = pipeline.convert(coherent_sine(samples, cycles, 0.98 * vref))
    return sndr_db(codes, cycles), pipeline


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=25, help="ngspice time-out")
    parser.add_argument("--linearity", action="store_true", help="also print the pipeline's INL and DNL")
    parser.add_argument("--reuse", action="store_true", help="read the last run in $SIGNOFF_DIR instead of simulating")
    parser.add_argument("--shift", type=float, default=0.0, help="move the ramp's points by this many volts")
    parser.add_argument("--short", action="store_true",
                        help=f"only the first {SHORT_CONVERSIONS} conversions, with no noise run and no pipeline")
    arguments = parser.parse_args(argv)
    conversions = SHORT_CONVERSIONS if arguments.short else CONVERSIONS
    try:
        if arguments.short and (arguments.linearity or arguments.shift):
            raise BenchError("--short takes neither --linearity nor --shift")
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        netlist = os.environ["SIGNOFF_NETLIST"]
        texts = [Path(netlist).read_text(), (ROOT / "circuit" / "sc_network.spice").read_text()]
        units = capacitor_units(texts)
        noise_folder = folder / "noise"
        if not arguments.reuse:
            write_deck(folder, os.environ["SIGNOFF_HEADER"], netlist, units, arguments.shift, conversions)
            text = run_deck(folder, arguments.minutes)
            if not arguments.short:
                write_noise_deck(noise_folder, os.environ["SIGNOFF_HEADER"], netlist)
                run_deck(noise_folder, arguments.minutes)
        else:
            text = (folder / "run.log").read_text(errors="replace")

        # The comparison draws no noise, so the short run leaves the noise deck out.
        noise_input = 0.0 if arguments.short else noise_estimate(noise_folder)
        vref = 0.5
        step = residue_figures.read_table(folder / "params.data")
        ramp = residue_figures.read_table(folder / "thresholds.data")
        fitted = parameters(text, step, ramp, units, vref, 0.4, noise_input)
        found = residue_figures.conversions(residue_figures.read_table(folder / "model.data"), vref)
        rows, rms, worst = compare(found, fitted, conversions)
        if not arguments.short:
            fitted.to_json(folder / "stage_parameters.json")
            fitted = StageParameters.from_json(folder / "stage_parameters.json")
            sndr_value, pipeline = sndr(pipeline_stages(text, fitted, units, seed), vref)
    except (BenchError, ParameterError, residue_figures.BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for one, model in rows:
        print(f"# x={one['x']:+.4f} d={one['d']:+d} transistors={one['residue']:+.6f} model={model:+.6f} "
              f"difference={1e3 * (one['residue'] - model):+.3f} mV")
    stage = Stage(fitted)
    noise = "" if arguments.short else f", noise {1e6 * fitted.noise_input:.0f} uV"
    print(f"# parameters: capacitor gain {stage.ideal_gain():.5f}, loop gain {fitted.loop_gain_diff:.4g} "
          f"(cm {fitted.loop_gain_cm:.4g}), offset {1e3 * fitted.offset:+.3f} mV, thresholds "
          f"{1e3 * fitted.threshold_lo:+.1f} and {1e3 * fitted.threshold_hi:+.1f} mV{noise}, slew "
          f"{fitted.slew_rate * 1e-6:.0f} V/us, tau {fitted.time_constant * 1e9:.2f} ns, amplification "
          f"{fitted.amplify_time * 1e9:.2f} ns")
    print(f"residue_rms_mv = {1e3 * rms:.6g}")
    print(f"residue_worst_mv = {1e3 * worst:.6g}")
    print(f"cm_gain = {stage.common_mode_gain():.6g}")
    if arguments.short:
        return 0
    print(f"noise_uv = {1e6 * fitted.noise_input:.6g}")
    print(f"sndr_db = {sndr_value:.6g}")
    if arguments.linearity:
        ramp = np.linspace(-1.02 * vref, 1.02 * vref, 2 ** 17)
        linearity = inl_dnl(pipeline.convert(ramp))
        print(f"dnl_lsb = {linearity.dnl_worst:.6g}")
        print(f"inl_lsb = {linearity.inl_worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
