import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench  # noqa: E402
from model.stage import Stage  # noqa: E402
from test_model_stage import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORE = CASES / "model_core.spice"


# netlist

def test_units_and_roles_from_an_extracted_core():
    units = bench.capacitor_units([CORE.read_text()])
    roles = {(u["path"], u["side"], u["role"]) for u in units}
    assert ("xdut.xcore.x1", "p", "d>=0") in roles
    assert ("xdut.xcore.x2", "p", "d=+1") in roles   # unnamed bottom plate, switch drain and source swapped
    assert ("xdut.xcore.x3", "p", "always") in roles
    assert ("xdut.xcore.x9", "n", "d<=0") in roles
    assert ("xdut.xcore.x10", "n", "d=-1") in roles
    assert ("xdut.xcore.x8", "p", "feedback_cross") in roles
    assert ("xdut.xcore.x16", "n", "feedback_cross") in roles   # top plate written second
    assert sum(1 for u in units if u["role"] == "feedback_own") == 6
    assert units[0]["element"] == "@c.xdut.xcore.x1.c1[capacitance]"


def test_units_from_the_schematic_core():
    texts = [(ROOT / "circuit" / name).read_text() for name in ("core.spice", "ota.spice", "sc_network.spice")]
    units = bench.capacitor_units(texts)
    found = {u["path"]: u["role"] for u in units}
    assert found["xdut.xcore.xnet.xcp2"] == "d=+1" and found["xdut.xcore.xnet.xcn1"] == "d<=0"
    assert found["xdut.xcore.xnet.xcp8"] == "feedback_cross"


def test_a_unit_on_the_wrong_switch_fails():
    text = CORE.read_text().replace("X21 vref pos net_7", "X21 vref ph1 net_7")
    with pytest.raises(bench.BenchError, match="reference switch"):
        bench.capacitor_units([text])


def test_a_missing_unit_or_core_fails():
    with pytest.raises(bench.BenchError, match="8 MIM units"):
        bench.capacitor_units([CORE.read_text().replace("X4 vgp bp4", "X4 vss bp4")])
    with pytest.raises(bench.BenchError, match="no subcircuit core"):
        bench.capacitor_units([CORE.read_text().replace(".subckt core ", ".subckt other ")])


# log

def test_echoed_values_and_a_garbled_one():
    text = "param loop_gain_diff = 6095.3\ncapacitor 3 = 2.5e-13\nparam loop_gain_cm = \n"
    assert bench.echoed(text, "capacitor") == {"3": 2.5e-13}
    assert bench.echoed("param a = 1e3\n", "param") == {"a": 1000.0}
    with pytest.raises(bench.BenchError, match="reads"):
        bench.echoed("param a = 1,2\n", "param")


# step response

def synthetic_step(tau, slew):
    """Output from 0.4 V falling by 0.5 V at 100 ns, slewing then settling."""
    time = np.arange(0, 300e-9, 0.05e-9)
    size = 0.5
    t = np.maximum(time - 100e-9, 0)
    slewing = max(size / slew - tau, 0)
    left = np.where(t < slewing, size - slew * t, slew * tau * np.exp(-(t - slewing) / tau))
    if slewing == 0:
        left = size * np.exp(-t / tau)
    return time, 0.4 - (size - left)


def test_step_gives_slew_rate_and_time_constant():
    time, output = synthetic_step(3e-9, 100e6)
    slew, tau = bench.step_response(time, output, 100e-9, 0.5)
    assert slew == pytest.approx(100e6, rel=0.02)
    assert tau == pytest.approx(3e-9, rel=0.03)
    time, output = synthetic_step(1.5e-9, 1e12)
    slew, tau = bench.step_response(time, output, 100e-9, 0.5)
    assert tau == pytest.approx(1.5e-9, rel=0.03)
    assert slew == pytest.approx(0.5 / 1.5e-9, rel=0.05)


def test_a_missing_or_wrong_step_fails():
    time, output = synthetic_step(3e-9, 100e6)
    with pytest.raises(bench.BenchError, match="stepped by"):
        bench.step_response(time, 0.8 - output, 100e-9, 0.5)
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.step_response(time[time < 200e-9], output[time < 200e-9], 100e-9, 0.5)


# thresholds

def comparator(threshold):
    time = np.arange(0, 2.4e-6, 0.1e-9)
    clock = np.where((time % 100e-9) < 50e-9, 0.0, 1.5)
    ramp = threshold - 0.06 + 0.12 * time / time[-1]
    high = ramp > threshold
    return time, clock, np.where(high, 1.5, 0.0), np.where(high, 0.0, 1.5), ramp


def test_threshold_is_found_on_the_ramp():
    for value in (0.131, -0.118):
        time, clock, positive, negative, ramp = comparator(value)
        found = bench.threshold(time, clock, positive, negative, ramp, 0.75)
        assert found == pytest.approx(value, abs=3e-3)


def test_a_threshold_outside_the_ramp_fails():
    time, clock, positive, negative, ramp = comparator(0.131)
    with pytest.raises(bench.BenchError, match="flip 0 times"):
        # the threshold lies above the ramp, so the comparator never decides high
        bench.threshold(time, clock, np.zeros_like(time), np.full_like(time, 1.5), ramp, 0.75)
    with pytest.raises(bench.BenchError, match="not once upward"):
        bench.threshold(time, clock, negative, positive, ramp, 0.75)


# parameters from both copy runs

def step_table(tau, slew):
    """The copy's step at the bench's own instant, on the step run's time base."""
    time, output = synthetic_step(tau, slew)
    time = time - 100e-9 + bench.STEP_AT
    keep = (time >= 0) & (time <= 200e-9)
    return {"time": time[keep], "v(voutp_c)": output[keep] / 2, "v(voutn_c)": -output[keep] / 2}


def ramp_table(high, low):
    """Both comparator copies on the ramp run's time base, which is not the step run's."""
    time, clock, above_high, below_high, ramp_high = comparator(high)
    _, _, above_low, below_low, ramp_low = comparator(low)
    return {"time": time, "v(cclk_t)": clock, "v(dhi_t)": above_high, "v(dhi_bar_t)": below_high,
            "v(dlo_t)": below_low, "v(dlo_bar_t)": above_low, "v(xhi_src)": ramp_high,
            "v(xlo_src)": ramp_low, "v(vmid)": np.full_like(time, 0.75)}


def logged_run(units, unit=0.25e-12):
    lines = ["param loop_gain_diff = 6000", "param loop_gain_cm = 12000"]
    lines += [f"capacitor {index} = {unit}" for index in range(len(units))]
    lines.append(f"recheck 0 = {unit}")
    return "\n".join(lines) + "\n"


def test_parameters_from_the_step_run_and_the_ramp_run():
    units = bench.capacitor_units([CORE.read_text()])
    fitted = bench.parameters(logged_run(units), step_table(3e-9, 100e6), ramp_table(0.131, -0.118),
                              units, 0.5, 0.4, 300e-6)
    assert fitted.noise_input == 300e-6
    assert fitted.slew_rate == pytest.approx(100e6, rel=0.02)
    assert fitted.time_constant == pytest.approx(3e-9, rel=0.03)
    assert fitted.threshold_hi == pytest.approx(0.131, abs=3e-3)
    assert fitted.threshold_lo == pytest.approx(-0.118, abs=3e-3)
    assert fitted.loop_gain_diff == 6000 and fitted.feedback_own_p == pytest.approx(0.75e-12)


def test_a_step_run_that_stops_early_fails():
    units = bench.capacitor_units([CORE.read_text()])
    step = {name: column[:1000] for name, column in step_table(3e-9, 100e6).items()}
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.parameters(logged_run(units), step, ramp_table(0.131, -0.118), units, 0.5, 0.4, 300e-6)


# comparison

def conversions(stage, xs, shift=None):
    found = []
    for index, x in enumerate(xs):
        d = int(stage.decide(x))
        residue = float(stage.residue(x, d)) + (shift if shift and index == 3 else 0.0)
        found.append({"x": x, "d": d, "residue": residue, "amplify": 40e-9})
    return found


RAMP = [0.0, -0.46, -0.30, -0.14, 0.02, 0.18, 0.34, 0.42, 0.26, 0.10, -0.06, -0.22, -0.38]


def test_model_against_itself_agrees_and_a_shift_shows():
    truth = Stage(parameters(offset=3e-3, loop_gain_diff=5000.0))
    rows, rms, worst = bench.compare(conversions(truth, RAMP), parameters(loop_gain_diff=5000.0))
    assert rms == pytest.approx(0.0, abs=1e-12)
    rows, rms, worst = bench.compare(conversions(truth, RAMP, shift=2e-3), parameters(loop_gain_diff=5000.0))
    assert rms == pytest.approx(2e-3 / math.sqrt(12), rel=1e-6)
    assert worst == pytest.approx(2e-3, rel=1e-6)


def test_offset_comes_from_the_zero_conversion():
    truth = Stage(parameters(offset=-7e-3))
    fitted = parameters()
    bench.compare(conversions(truth, RAMP), fitted)
    assert fitted.offset == pytest.approx(-7e-3, abs=1e-12)


def test_wrong_conversions_fail():
    truth = Stage(parameters())
    with pytest.raises(bench.BenchError, match="not 13"):
        bench.compare(conversions(truth, RAMP[:-1]), parameters())
    with pytest.raises(bench.BenchError, match="not zero"):
        bench.compare(conversions(truth, [0.1] + RAMP[1:]), parameters())
    with pytest.raises(bench.BenchError, match="only the decisions"):
        bench.compare(conversions(truth, [0.0] + [0.05] * 12), parameters())


# pipeline stages

def test_spare_units_replace_the_stage_units_in_order():
    units = bench.capacitor_units([CORE.read_text()])
    values = [UNIT * (1 + 0.01 * index) for index, UNIT in enumerate([0.25e-12] * 16)]
    own = bench.with_units(parameters(), units, values)
    p_own = [v for u, v in zip(units, values) if u["side"] == "p" and u["role"] == "feedback_own"]
    assert own.feedback_own_p == pytest.approx(sum(p_own))
    assert len(own.units_p) == 4 and len(own.units_n) == 4
    assert sorted(role for _, role in own.units_p) == ["always", "always", "d=+1", "d>=0"]


# ramp shift

def test_shift_moves_and_wraps_the_ramp_but_not_the_zero_conversion():
    body = [".param x0=0", ".param x1=-0.46 x2=0.42", "VIN a 0 0"]
    moved = bench.shifted(body, 0.1)
    assert moved[0] == ".param x0=0" and moved[2] == "VIN a 0 0"
    assert moved[1] == ".param x1=-0.3600 x2=-0.4400"
    assert bench.shifted(body, 0.0) == body


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def signoff_folder(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    (folder / "run.log").write_text("param loop_gain_diff = 6095\n")


def reused_run(monkeypatch, folder):
    signoff_folder(monkeypatch, folder)
    noise_folder(folder / "noise")


def write_table(path, table):
    names = list(table)
    rows = np.array([table[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_a_run_without_its_waveforms_fails(monkeypatch, tmp_path, capsys):
    reused_run(monkeypatch, tmp_path)
    assert bench.main(["--reuse"]) == 1
    assert "params.data" in capsys.readouterr().err


def test_a_run_without_its_noise_run_fails(monkeypatch, tmp_path, capsys):
    signoff_folder(monkeypatch, tmp_path)
    assert bench.main(["--reuse"]) == 1
    assert "noise run" in capsys.readouterr().err


# short run

def test_short_ramp_ends_after_its_conversions():
    assert bench.short_ramp(13) == []
    assert bench.short_ramp(6)[-1] == "let tend = tend - 7 * (50n + low)"
    for count in (1, 14):
        with pytest.raises(bench.BenchError, match="conversions"):
            bench.short_ramp(count)


def test_the_deck_sets_the_end_that_the_short_ramp_moves():
    lines = bench.DECK.read_text().splitlines()
    assert any(line.startswith("let tend = ") and "13 * (50n + low)" in line for line in lines)
    assert lines.index("* @recheck@") > next(i for i, line in enumerate(lines) if line.startswith("let tend = "))


def test_short_comparison_takes_six_conversions():
    truth = Stage(parameters(offset=1e-3))
    rows, rms, worst = bench.compare(conversions(truth, RAMP[:6]), parameters(), 6)
    assert len(rows) == 5 and rms == pytest.approx(0.0, abs=1e-12)
    assert {one["d"] for one, _ in rows} == {-1, 0, 1}
    with pytest.raises(bench.BenchError, match="not 6"):
        bench.compare(conversions(truth, RAMP), parameters(), 6)


def test_short_run_takes_neither_linearity_nor_shift(monkeypatch, tmp_path, capsys):
    signoff_folder(monkeypatch, tmp_path)
    assert bench.main(["--short", "--linearity"]) == 1
    assert bench.main(["--short", "--shift", "0.02"]) == 1
    assert capsys.readouterr().err.count("--short takes") == 2


# noise run

def noise_folder(folder, log_text=None):
    folder.mkdir()
    shutil.copy(CASES / "noise_phase1_integrated.txt", folder / "noise_phase1.raw")
    (folder / "run.log").write_text((CASES / "noise_run.log").read_text() if log_text is None else log_text)
    return folder


def test_noise_is_the_noise_benchs_estimate(tmp_path):
    # 100 uV of switches over 0.8 in power, on a 500 uV charge term and 200 uV in phase 2
    assert bench.noise_estimate(noise_folder(tmp_path / "noise")) == pytest.approx(540.833e-6, rel=1e-5)


def test_a_failed_or_garbled_noise_run_fails(tmp_path):
    failed = (CASES / "noise_run.log").read_text() + "Error: a noise term failed\n"
    with pytest.raises(bench.BenchError, match="noise run"):
        bench.noise_estimate(noise_folder(tmp_path / "failed", failed))
    garbled = noise_folder(tmp_path / "garbled")
    (garbled / "noise_phase1.raw").write_text("Plotname: Integrated Noise\nValues:\n")
    with pytest.raises(bench.BenchError, match="noise run"):
        bench.noise_estimate(garbled)
    without = noise_folder(tmp_path / "without")
    (without / "noise_phase1.raw").write_text(
        (CASES / "noise_phase1_integrated.txt").read_text().replace("xc.xnet.", "xc.xother."))
    with pytest.raises(bench.BenchError, match="no switch noise"):
        bench.noise_estimate(without)


def test_noise_deck_gets_the_header_and_absolute_includes(tmp_path, monkeypatch):
    deck = tmp_path / "bench" / "noise.sp"
    deck.parent.mkdir()
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "ota.spice").write_text("* ota\n")
    deck.write_text("Noise title\n.include ../circuit/ota.spice\nR1 a 0 1k\n.end\n")
    monkeypatch.setattr(bench, "NOISE_DECK", deck)
    bench.write_noise_deck(tmp_path / "run", "/h/header.spice", "/n/cells.spice")
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[:4] == ["Noise title", ".include /h/header.spice", ".include /n/cells.spice",
                         f".include {tmp_path / 'circuit' / 'ota.spice'}"]
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    deck.write_text("Noise title\n.include ../build/extracted/noise_wire.spice\n.end\n")
    with pytest.raises(bench.BenchError, match="make extracted"):
        bench.write_noise_deck(tmp_path / "again", "/h/header.spice", "/n/cells.spice")


def test_a_run_without_or_with_a_garbled_ramp_fails(monkeypatch, tmp_path, capsys):
    reused_run(monkeypatch, tmp_path)
    write_table(tmp_path / "params.data", step_table(3e-9, 100e6))
    assert bench.main(["--reuse"]) == 1
    assert "thresholds.data: no such file" in capsys.readouterr().err
    write_table(tmp_path / "thresholds.data", ramp_table(0.131, -0.118))
    text = (tmp_path / "thresholds.data").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "thresholds.data").write_text("\n".join(text))
    assert bench.main(["--reuse"]) == 1
    assert "thresholds.data: unreadable number" in capsys.readouterr().err


# ngspice's own output

def fake_ngspice(monkeypatch, folder, script):
    tools = folder / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_notes_on_standard_error_stay_out_of_the_echoed_values(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "printf 'spare 3_'\necho 'Note: Starting dynamic gmin stepping' >&2\n"
                                        "echo '9 = 2.5e-13'\n")
    text = bench.run_deck(tmp_path, 1)
    assert bench.echoed(text, "spare") == {"3_9": 2.5e-13}
    assert "gmin" in (tmp_path / "run.err").read_text()


def test_an_error_on_either_output_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "echo 'Error: no such vector v(cclk_t)' >&2\n")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.run_deck(tmp_path, 1)
