import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            found[fields[0]] = (fields[1:5], dict(f.split("=") for f in fields[6:]))
    return found


def test_parallel_fingers_merge_with_flipped_junctions():
    merged, count = merge_fingers.merge(CASE.read_text())
    found = devices(merged)
    assert count == 2
    nets, sizes = found["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert float(sizes["w"]) == 6 and sizes["nf"] == "3"
    # X1 runs from b to a, so its as joins the drain side
    assert float(sizes["ad"]) == 1 + 4 + 1 and float(sizes["as"]) == 2 + 3 + 2
    assert float(sizes["pd"]) == 5 + 8 + 5 and float(sizes["ps"]) == 6 + 7 + 6


def test_other_length_and_other_elements_stay():
    merged, _ = merge_fingers.merge(CASE.read_text())
    found = devices(merged)
    assert float(found["X3"][1]["w"]) == 2 and found["X3"][1]["nf"] == "1"
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1" in merged
    assert "C0 a vss 1.5e-15" in merged and ".ends pair" in merged


def test_garbled_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x a\nX0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad\n.ends x\n")
    result = subprocess.run([sys.executable, ROOT / "scripts" / "merge_fingers.py", bad,
                             "-o", tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode != 0 and "Error" in result.stderr


def test_device_without_junctions_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt x a\nX0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n.ends x\n")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "scripts" / "merge_fingers.py",
                             tmp_path / "none.spice", "-o", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "Error" in result.stderr
