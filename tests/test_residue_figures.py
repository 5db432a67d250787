import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import residue_figures as rf  # noqa: E402

VDD = 1.5
STEP = 0.1e-9


def ideal(x, vref=0.5):
    d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
    return 2 * x - d * vref


def synthetic(inputs, gain=2.0, offset=0.0, cm_gain=1.0, vref=0.5, flip_next=False, reset_share=None, vg_offset=0.0):
    """A bench record with ideal timing: clk period 100 ns, ph2 from 3 ns after the fall to 2 ns after the rise.

    From 40 to 52 ns into the cycle, around the clock's falling edge at 50 ns, the differential vg holds
    vg_offset less reset_share(previous x) times the previous ideal residue, and a tenth of the previous
    residue elsewhere.
    """
    share = reset_share or (lambda previous: 0.0)
    count = len(inputs) + 2
    time = np.arange(0, count * 100e-9, STEP)
    phase = np.mod(time, 100e-9)
    table = {name: np.zeros_like(time) for name in rf.COLUMNS}
    table["time"], table["v(vmid)"] = time, np.full_like(time, VDD / 2)
    table["v(clk)"][phase < 50e-9] = VDD
    table["v(ready)"][time > 60e-9] = VDD
    table["v(lph1)"][(phase > 51e-9) | (phase < 1e-9)] = VDD
    for cycle in range(count - 1):
        start = cycle * 100e-9
        window = (time >= start) & (time < start + 100e-9)
        x, common = inputs[min(max(cycle - 1, 0), len(inputs) - 1)]
        table["v(vinp)"][window], table["v(vinn)"][window] = common + x / 2, common - x / 2
        previous = inputs[min(max(cycle - 2, 0), len(inputs) - 1)][0]
        late = (time >= start + 40e-9) & (time < start + 52e-9)
        early = window & ~late
        vg = np.where(late[window], vg_offset - share(previous) * ideal(previous), 0.1 * ideal(previous))
        table["v(xdut.vgp)"][window], table["v(xdut.vgn)"][window] = 0.375 + vg / 2, 0.375 - vg / 2
        assert early.any()
        d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
        amplify = (time >= start + 53e-9) & (time < start + 102e-9)
        table["v(ph2)"][amplify] = VDD
        table["v(dhi)"][amplify] = VDD * (d == 1)
        table["v(dlo)"][amplify] = VDD * (d == -1)
        table["v(xdut.xph.done_both)"][(time >= start + 52e-9) & (time < start + 100e-9)] = VDD
        table["v(xdut.xph.timeout_fall)"][(time >= start + 56e-9) & (time < start + 100e-9)] = VDD
        residue = gain * x - d * vref + offset
        out_common = 0.25 + cm_gain * (common - 0.4) + 0.15
        table["v(voutp)"][amplify] = out_common + residue / 2
        table["v(voutn)"][amplify] = out_common - residue / 2
        want = rf.expected_decision(2 * x - d * vref) or 0
        want = -want if flip_next else want
        later = (time >= start + 102e-9) & (time < start + 200e-9)
        table["v(ldhi)"][later] = VDD * (want == 1)
        table["v(ldlo)"][later] = VDD * (want == -1)
    return table


SCHEDULE = [(0, 0.4), (0.49, 0.4), (0.1, 0.4), (-0.49, 0.4), (-0.1, 0.4), (0, 0.45), (0, 0.35)]


def run(table, expect=7):
    return rf.figures(rf.conversions(table, 0.5), 0.5, expect)


def test_ideal_stage_has_no_error():
    result = run(synthetic(SCHEDULE))
    assert result["error_pct"] < 0.01
    assert result["offset_mv"] < 0.01
    assert result["cm_gain"] == pytest.approx(1.0, abs=1e-3)
    assert result["next_stage_wrong"] == 0
    assert result["amplify_max_ns"] == pytest.approx(48, abs=0.2)
    assert result["ph2_width_ns"] == pytest.approx(49, abs=0.2)
    assert result["decision_margin_ns"] == pytest.approx(4, abs=0.2)


def test_gain_error_is_relative_to_the_ideal_residue():
    # 0.3% low gain: x = 0.49 is 2.94 mV short of a 0.48 V residue, the worst at 0.6125%
    result = run(synthetic(SCHEDULE, gain=2.0 * 0.997))
    assert result["error_pct"] == pytest.approx(0.6125, rel=0.02)


def test_offset_is_removed_and_reported():
    result = run(synthetic(SCHEDULE, offset=0.012))
    assert result["offset_mv"] == pytest.approx(12, rel=1e-3)
    assert result["error_pct"] < 0.01


def test_common_mode_gain_known():
    assert run(synthetic(SCHEDULE, cm_gain=0.9))["cm_gain"] == pytest.approx(0.9, abs=1e-3)


def test_worst_is_found_in_either_order():
    # the same two bad points swapped in order give the same worst error
    forward = SCHEDULE[:1] + [(0.1, 0.4), (0.45, 0.4)] + SCHEDULE[3:]
    backward = SCHEDULE[:1] + [(0.45, 0.4), (0.1, 0.4)] + SCHEDULE[3:]
    first = run(synthetic(forward, gain=1.99))["error_pct"]
    second = run(synthetic(backward, gain=1.99))["error_pct"]
    assert first == pytest.approx(second)
    assert first == pytest.approx(1.125, rel=0.02)


def test_wrong_next_stage_decisions_are_counted():
    assert run(synthetic(SCHEDULE, flip_next=True))["next_stage_wrong"] > 0


def test_decision_sign_matters():
    table = synthetic(SCHEDULE)
    table["v(dhi)"], table["v(dlo)"] = table["v(dlo)"].copy(), table["v(dhi)"].copy()
    assert run(table)["error_pct"] > 50


def test_wrong_count_fails():
    with pytest.raises(rf.BenchError):
        run(synthetic(SCHEDULE), expect=12)


def test_reset_error_is_a_share_of_the_previous_residue():
    # 0.03% left of every previous residue, read where the clock falls and taken against the zero-input conversion
    result = run(synthetic(SCHEDULE, reset_share=lambda previous: 3e-4, vg_offset=2e-3))
    assert result["reset_error_pct"] == pytest.approx(0.03, rel=0.01)


def test_reset_error_follows_the_residue_it_comes_from():
    # only what follows x = -0.49 V (residue -0.48 V) is left on vg: 0.1% of it
    result = run(synthetic(SCHEDULE, reset_share=lambda previous: 1e-3 if previous < -0.48 else 0.0))
    assert result["reset_error_pct"] == pytest.approx(0.1, rel=0.01)


def test_reset_worst_is_found_in_either_order():
    # unequal leftovers after +0.49 and -0.49 V, with the two pairs swapped in the schedule
    shares = {0.49: 5e-4, -0.49: 2e-4}
    forward = SCHEDULE[:1] + [(0.49, 0.4), (0.1, 0.4), (-0.49, 0.4), (-0.1, 0.4)] + SCHEDULE[5:]
    backward = SCHEDULE[:1] + [(-0.49, 0.4), (-0.1, 0.4), (0.49, 0.4), (0.1, 0.4)] + SCHEDULE[5:]
    first = run(synthetic(forward, reset_share=lambda previous: shares.get(previous, 0.0)))["reset_error_pct"]
    second = run(synthetic(backward, reset_share=lambda previous: shares.get(previous, 0.0)))["reset_error_pct"]
    assert first == pytest.approx(0.05, rel=0.01)
    assert second == pytest.approx(first, rel=1e-6)


def test_missing_columns_fail():
    table = synthetic(SCHEDULE)
    del table["v(xdut.vgp)"]
    with pytest.raises(rf.BenchError):
        run(table)


def test_no_large_residue_fails():
    with pytest.raises(rf.BenchError):
        run(synthetic([(0, 0.4), (0, 0.4), (0, 0.45), (0, 0.35), (0.1, 0.4)]), expect=5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rf.BenchError):
        rf.read_table(tmp_path / "absent.data")
    bad = tmp_path / "bad.data"
    bad.write_text("time v(clk)\n0 1\n1e-9 x\n")
    with pytest.raises(rf.BenchError):
        rf.read_table(bad)


def test_file_round_trip(tmp_path):
    table = synthetic(SCHEDULE)
    names = ["time"] + [name for name in table if name != "time"]
    path = tmp_path / "residue.data"
    rows = np.array([table[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert rf.main([str(path)]) == 0
