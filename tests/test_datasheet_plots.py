import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402


def write_wake(folder, columns):
    time = np.arange(20) * 1e-9
    rows = [" ".join(f"{value:.6e}" for value in [t] + [0.9] * (len(columns) - 1)) for t in time]
    (folder / "wake.data").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


def test_missing_run_folder(tmp_path, capsys):
    assert datasheet_plots.main(["--wake", str(tmp_path / "absent"), "--out", str(tmp_path)]) != 0
    assert "Error:" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_column(tmp_path, capsys):
    run = tmp_path / "run"
    run.mkdir()
    write_wake(run, [name for name in datasheet_plots.WAKE_COLUMNS if name != "v(clk)"])
    assert datasheet_plots.main(["--wake", str(run), "--out", str(tmp_path)]) != 0
    error = capsys.readouterr().err
    assert "Error:" in error and "v(clk)" in error
    assert not list(tmp_path.glob("*.png"))
