import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise_devices as nd  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PHASE1 = CASES / "noise_phase1_integrated.txt"
PHASE2 = CASES / "noise_phase2_integrated.txt"
RUN_LOG = CASES / "noise_run.log"

# figures of RUN_LOG, worked by hand
FIGURES = {"temperature_c": 70, "unit_cap_ff": 250, "charge_factor": 2, "beta_d": 0.2, "cc_pf": 2,
           "cr_tot_pf": 8, "known_ratio": 0.8, "amplify_uv": 200, "phase1_charge_uv": 500}


def bench_folder(folder, log_text=None):
    shutil.copy(PHASE1, folder / "noise_phase1.raw")
    shutil.copy(PHASE2, folder / "noise_phase2.raw")
    (folder / "run.log").write_text(RUN_LOG.read_text() if log_text is None else log_text)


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
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nd.main() == 0
    out = capsys.readouterr().out
    assert "phase 2 largest devices: xc.xap.xm7 40.0 uV" in out
    assert "phase1_switch_uv = 100.000" in out
    assert "alpha = 4.000" in out
    # 100 uV of switches over 0.8 in power, on a 500 uV charge term and 200 uV in phase 2
    assert "phase1_switch_corrected_uv = 111.803" in out
    assert "phase1_charge_corrected_uv = 502.494" in out
    assert "input_uv = 540.833" in out


def test_alpha_is_load_over_pair_in_power():
    powers = nd.device_powers(nd.read_raw(PHASE2))
    assert nd.alpha(powers) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        nd.alpha(nd.device_powers(nd.read_raw(PHASE1)))


def test_floors_known_answer():
    # kT at 70 C is 4.7377e-21 J, gamma 0.65, alpha 3
    floor = nd.floors(FIGURES, 3.0)
    assert floor["phase2"] == pytest.approx(175.49, rel=1e-3)  # kT 2.6 / (0.2 * 2 pF)
    assert floor["phase1"] == pytest.approx(156.96, rel=1e-3)  # 4 * 4kT 2.6 / 8 pF
    assert floor["switch"] == pytest.approx(137.66, rel=1e-3)  # 2kT * 2 / 1 pF


def test_switch_correction_raises_only_the_switches():
    estimate = nd.corrected({"known_ratio": 0.8, "phase1_charge_uv": 300, "amplify_uv": 200}, 120)
    assert estimate["switch"] == pytest.approx(134.164, rel=1e-5)
    assert estimate["charge"] == pytest.approx(305.941, rel=1e-5)
    assert estimate["input"] == pytest.approx(365.513, rel=1e-5)
    with pytest.raises(ValueError):
        nd.corrected({"known_ratio": 0.8, "phase1_charge_uv": 100, "amplify_uv": 200}, 120)


def test_log_figures_read():
    figures = nd.read_log(RUN_LOG)
    assert {name: figures[name] for name in FIGURES} == FIGURES


@pytest.mark.parametrize("change", [
    lambda text: text.replace("beta_d = 0.2\n", ""),
    lambda text: text.replace("cc_pf = 2", "cc_pf = two"),
    lambda text: text.replace("known_ratio = 0.8", "known_ratio = -0.8"),
    lambda text: text + "Error: reset charge noise integral missing\n",
])
def test_log_without_a_figure_or_with_an_error_fails(tmp_path, monkeypatch, capsys, change):
    bench_folder(tmp_path, change(RUN_LOG.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nd.main() == 1
    out = capsys.readouterr().out
    assert "Error" in out and "input_uv" not in out


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nd.main() == 1
    assert "input_uv" not in capsys.readouterr().out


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
