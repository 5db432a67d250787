import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wire_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wire_caps.spice"
SCRIPT = ROOT / "scripts" / "wire_caps.py"


def figures(lines):
    return {name: float(number) for name, number in (line.split(" = ") for line in lines)}


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_totals_add_every_capacitor_on_the_net():
    found = figures(wire_caps.measure(CASE.read_text(), ["out", "bias", "vg"], []))
    # out: 1.2 + 0.3 to bias, 25 to vss, 2 to vg; the self loop is not a capacitance
    assert found["out"] == pytest.approx(28.5)
    assert found["bias"] == pytest.approx(5.5)
    assert found["vg"] == pytest.approx(12.0)


def test_coupling_is_the_same_in_both_orders():
    found = figures(wire_caps.measure(CASE.read_text(), [], [("out", "bias"), ("bias", "out"), ("vg", "bias")]))
    assert found["out/bias"] == pytest.approx(1.5)
    assert found["bias/out"] == pytest.approx(1.5)
    assert found["vg/bias"] == 0.0


def test_values_with_and_without_suffixes():
    assert wire_caps.value("2.5e-14") == pytest.approx(25e-15)
    assert wire_caps.value("0.3f") == pytest.approx(0.3e-15)
    assert wire_caps.value("2pF") == pytest.approx(2e-12)
    assert wire_caps.value("1meg") == pytest.approx(1e6)


def test_command_prints_name_value_lines():
    result = run(CASE, "out", "--pair", "out/bias")
    assert result.returncode == 0
    assert result.stdout.split("\n")[:2] == ["out = 28.500", "out/bias = 1.500"]


def test_unknown_net_fails():
    result = run(CASE, "out", "vgx")
    assert result.returncode != 0 and "vgx" in result.stderr and result.stdout == ""


def test_net_without_capacitors_fails():
    with pytest.raises(ValueError):
        wire_caps.measure(CASE.read_text(), ["none"], [])


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", "out")
    assert result.returncode != 0 and "Error" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt x a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n.ends x\n")
    result = run(bare, "a")
    assert result.returncode != 0 and "no capacitors" in result.stderr


def test_garbled_capacitor_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x a b\nC0 a b 1.2x5\n.ends x\n")
    result = run(bad, "a")
    assert result.returncode != 0 and "unreadable" in result.stderr


def test_capacitor_with_a_model_fails(tmp_path):
    bad = tmp_path / "model.spice"
    bad.write_text(".subckt x a b\nC0 a b cmodel 1f\n.ends x\n")
    with pytest.raises(ValueError):
        wire_caps.measure(bad.read_text(), ["a"], [])


def test_pair_must_name_two_nets():
    assert run(CASE, "--pair", "out").returncode != 0
    assert run(CASE, "--pair", "out/out").returncode != 0


def test_tie_joins_two_nets():
    # bias joins out: the 1.5 fF between them vanishes, the rest of bias adds to out
    found = figures(wire_caps.measure(CASE.read_text(), ["out", "vg"], [("vg", "out"), ("out", "vdd")],
                                      {"bias": "out"}))
    assert found["out"] == pytest.approx(27.0 + 4.0)
    assert found["vg"] == pytest.approx(12.0)
    assert found["vg/out"] == pytest.approx(2.0)
    assert found["out/vdd"] == pytest.approx(4.0)


def test_tied_net_cannot_be_asked_for():
    with pytest.raises(ValueError):
        wire_caps.measure(CASE.read_text(), ["bias"], [], {"bias": "out"})


def test_spice_include_holds_one_param_a_figure(tmp_path):
    include = tmp_path / "wire.spice"
    result = run(CASE, "out", "vg", "--tie", "out=bias", "--pair", "vg/out", "--spice", include)
    assert result.returncode == 0 and result.stdout == ""
    params = [line for line in include.read_text().splitlines() if not line.startswith("*")]
    assert params == [".param wire_out = 31.000f", ".param wire_vg = 12.000f", ".param wire_vg_out = 2.000f"]


def test_spice_include_removed_when_the_netlist_fails(tmp_path):
    include = tmp_path / "wire.spice"
    include.write_text(".param wire_out = 31.000f\n")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x a b\nC0 a b 1.2x5\n.ends x\n")
    result = run(bad, "a", "--spice", include)
    assert result.returncode != 0 and not include.exists()
    result = run(tmp_path / "none.spice", "a", "--spice", include)
    assert result.returncode != 0 and not include.exists()
    result = run(CASE, "vgx", "--spice", include)
    assert result.returncode != 0 and not include.exists()


def test_tie_must_name_two_nets():
    assert run(CASE, "out", "--tie", "out").returncode != 0
    assert run(CASE, "out", "--tie", "out=out").returncode != 0
