import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise_devices as nd  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PHASE1 = CASES / "noise_phase1_integrated.txt"


def test_device_powers_sum_elements_once():
    powers = nd.device_powers(nd.read_raw(PHASE1))
    # rbody and rhead of one resistor add in power, the per-source entries are left out
    assert powers["xc.xap.xrz"] == pytest.approx(3e-4 ** 2 + 4e-4 ** 2)
    assert powers["xc.xap.xm9"] == pytest.approx(4e-4 ** 2)
    assert powers["rgte"] == pytest.approx(2e-5 ** 2)
    assert set(powers) == {"xc.xap.xm9", "xc.xnet.xmrp", "xc.xap.xrz", "rgte"}


def test_largest_in_both_orders_and_scaled():
    ranked = nd.largest({"small": 1e-8, "large": 4e-8, "middle": 2.25e-8}, 0.5)
    assert [name for name, _ in ranked] == ["large", "middle", "small"]
    assert ranked[0][1] == pytest.approx(100.0)
    ranked = nd.largest({"large": 4e-8, "small": 1e-8, "middle": 2.25e-8}, 0.5, count=2)
    assert [name for name, _ in ranked] == ["large", "middle"]


def test_shares_by_prefix():
    powers = nd.device_powers(nd.read_raw(PHASE1))
    assert nd.share(powers, 1.0, ("xc.xnet.",)) == pytest.approx(100.0)
    assert nd.share(powers, 1.0, ("xc.xap.", "xc.xan.")) == pytest.approx(1e6 * (4e-4 ** 2 + 5e-4 ** 2) ** 0.5)


def test_main_prints_both_phases(tmp_path, monkeypatch, capsys):
    shutil.copy(PHASE1, tmp_path / "noise_phase1.raw")
    shutil.copy(PHASE1, tmp_path / "noise_phase2.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nd.main() == 0
    out = capsys.readouterr().out
    assert "phase 2 largest devices: xc.xap.xrz 250.0 uV" in out
    assert "phase1_switch_uv = 100.000" in out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(PHASE1, tmp_path / "noise_phase1.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nd.main() == 1
    assert "Error" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    text = PHASE1.read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        nd.read_raw(tmp_path / "short.raw")
    (tmp_path / "spectrum.raw").write_text(text.replace("Integrated Noise", "Noise Spectral Density Curves"))
    with pytest.raises(ValueError):
        nd.read_raw(tmp_path / "spectrum.raw")
