import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sweep_report  # noqa: E402


def run(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def conversion_lines(difference_mv, count=12):
    return "".join(f"# x={-0.4 + 0.06 * k:+.4f} d=+0 transistors=+0.100000 model=+0.100000 "
                   f"difference={difference_mv:+.3f} mV\n" for k in range(count))


def test_transfer_rms_and_worst(tmp_path):
    run(tmp_path, "transfer_0", "tt", conversion_lines(1.0) + "residue_rms_mv = 1\n")
    run(tmp_path, "transfer_1", "tt", conversion_lines(-3.0) + "residue_rms_mv = 3\n")
    table = sweep_report.transfer(tmp_path, runs=2)
    assert table.startswith("24 conversions, model against transistors: 2.236 mV rms, worst 3.000 mV")


def test_transfer_with_a_failed_run_fails(tmp_path):
    run(tmp_path, "transfer_0", "tt", conversion_lines(1.0) + "residue_rms_mv = 1\n")
    run(tmp_path, "transfer_1", "tt", "Error: ngspice exited with 1\n")
    with pytest.raises(sweep_report.ReportError, match="failed"):
        sweep_report.transfer(tmp_path, runs=2)
    alone = tmp_path / "alone"
    run(alone, "transfer_0", "tt", conversion_lines(1.0) + "residue_rms_mv = 1\n")
    with pytest.raises(sweep_report.ReportError, match="no run of bench transfer_1"):
        sweep_report.transfer(alone, runs=2)


def test_linearity_table_and_a_garbled_figure(tmp_path):
    run(tmp_path, "linearity", "tt",
        "residue_rms_mv = 0.31\nnoise_uv = 402.6\nsndr_db = 56.5\ndnl_lsb = 0.2\ninl_lsb = 0.25\n")
    assert "| tt | 0.310 | 403 | 56.50 | 0.200 | 0.250 |" in sweep_report.linearity(tmp_path)
    run(tmp_path, "linearity", "ss_hot", "residue_rms_mv = 0.4\nnoise_uv = 380\nsndr_db = nan dB\n")
    with pytest.raises(sweep_report.ReportError, match="ss_hot: no sndr_db"):
        sweep_report.linearity(tmp_path)
