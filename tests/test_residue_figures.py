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


def synthetic(inputs, gain=2.0, offset=0.0, cm_gain=1.0, vref=0.5, flip_next=False, reset_share=None, vg_offset=0.0,
              extra=None, clip=None, bias_kick=None, bias_offset=0.0):
    """A bench record with ideal timing: clk period 100 ns, ph2 from 3 ns after the fall to 2 ns after the rise.

    From 40 to 52 ns into the cycle, around the clock's falling edge at 50 ns, the differential vg holds
    vg_offset less reset_share(previous x) times the previous ideal residue, and a tenth of the previous
    residue elsewhere. ibias1 - ibias2 holds bias_offset plus bias_kick(previous x) in the same window,
    and 5 mV elsewhere. extra(x) is added to the residue, which is clipped to +-clip.
    """
    share = reset_share or (lambda previous: 0.0)
    kick = bias_kick or (lambda previous: 0.0)
    count = len(inputs) + 2
    time = np.arange(0, count * 100e-9, STEP)
    phase = np.mod(time, 100e-9)
    table = {name: np.zeros_like(time) for name in rf.COLUMNS + rf.BIAS_COLUMNS}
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
        lines = np.where(late[window], bias_offset + kick(previous), 5e-3)
        table["v(xdut.ibias1)"][window], table["v(xdut.ibias2)"][window] = 0.9 + lines / 2, 0.9 - lines / 2
        assert early.any()
        d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
        amplify = (time >= start + 53e-9) & (time < start + 102e-9)
        table["v(ph2)"][amplify] = VDD
        table["v(dhi)"][amplify] = VDD * (d == 1)
        table["v(dlo)"][amplify] = VDD * (d == -1)
        table["v(xdut.xph.done_both)"][(time >= start + 52e-9) & (time < start + 100e-9)] = VDD
        table["v(xdut.xph.timeout_fall)"][(time >= start + 56e-9) & (time < start + 100e-9)] = VDD
        residue = gain * x - d * vref + offset + (extra(x) if extra else 0.0)
        if clip is not None:
            residue = max(-clip, min(clip, residue))
        out_common = 0.25 + cm_gain * (common - 0.4) + 0.15
        table["v(voutp)"][amplify] = out_common + residue / 2
        table["v(voutn)"][amplify] = out_common - residue / 2
        want = rf.expected_decision(2 * x - d * vref) or 0
        want = -want if flip_next else want
        later = (time >= start + 102e-9) & (time < start + 200e-9)
        table["v(ldhi)"][later] = VDD * (want == 1)
        table["v(ldlo)"][later] = VDD * (want == -1)
    return table


# the bench's order: offset, a large positive residue and the over-range input, each followed by a
# small residue, then the common-mode steps at x = +-0.05 V
SCHEDULE = [(0, 0.4), (0.49, 0.4), (-0.2, 0.4), (-0.6, 0.4), (0.2, 0.4), (0.3, 0.4), (-0.3, 0.4), (0.05, 0.45),
            (-0.05, 0.35)]
CASES = Path(__file__).resolve().parent / "cases"


def run(table, expect=9):
    return rf.figures(rf.conversions(table, 0.5), 0.5, expect)


def kick(table):
    return 1e3 * max(abs(value) for _, value in rf.bias_kicks(table, rf.conversions(table, 0.5)))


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
    # 0.3% low gain: x = +-0.3 V is 1.8 mV short of a 0.1 V residue, the worst at 1.8%
    result = run(synthetic(SCHEDULE, gain=2.0 * 0.997))
    assert result["error_pct"] == pytest.approx(1.8, rel=0.02)


def test_offset_is_removed_and_reported():
    result = run(synthetic(SCHEDULE, offset=0.012))
    assert result["offset_mv"] == pytest.approx(12, rel=1e-3)
    assert result["error_pct"] < 0.01


def test_common_mode_gain_known():
    assert run(synthetic(SCHEDULE, cm_gain=0.9))["cm_gain"] == pytest.approx(0.9, abs=1e-3)


def test_common_mode_steps_count_for_error():
    # 0.2 mV more at x = +0.05 V and 0.45 V common mode is 0.2% of its 0.1 V residue
    result = run(synthetic(SCHEDULE, extra=lambda x: 2e-4 if x == 0.05 else 0.0))
    assert result["error_pct"] == pytest.approx(0.2, rel=0.01)


def test_common_mode_steps_at_other_inputs_fail():
    schedule = SCHEDULE[:6] + [(-0.3, 0.35), (0.05, 0.45), (-0.05, 0.4)]
    with pytest.raises(rf.BenchError, match="common-mode steps"):
        run(synthetic(schedule))


def test_worst_is_found_in_either_order():
    # 0.3 and 0.5 mV on the residues of x = 0.3 V (0.1 V) and x = 0.49 V (0.48 V), then swapped over
    errors = ({0.3: 3e-4, 0.49: 5e-4}, {0.3: 5e-4, 0.49: 3e-4})
    first = run(synthetic(SCHEDULE, extra=lambda x: errors[0].get(x, 0.0)))["error_pct"]
    second = run(synthetic(SCHEDULE, extra=lambda x: errors[1].get(x, 0.0)))["error_pct"]
    assert first == pytest.approx(0.3, rel=0.01)
    assert second == pytest.approx(0.5, rel=0.01)


def test_over_range_is_left_out_of_the_error():
    # the over-range residue of -0.7 V clipped at 0.6 V would be a 14% error
    table = synthetic(SCHEDULE, clip=0.6)
    assert run(table)["error_pct"] < 0.01
    (over,) = rf.over_range(rf.conversions(table, 0.5))
    assert over["x"] == pytest.approx(-0.6, abs=1e-3)
    assert over["residue"] == pytest.approx(-0.6, abs=1e-3)
    assert over["ideal"] == pytest.approx(-0.7, abs=1e-3)


def test_conversion_after_over_range_is_judged():
    # 0.4 mV on x = 0.2 V, which follows the over-range input, is 0.4% of its residue
    result = run(synthetic(SCHEDULE, extra=lambda x: 4e-4 if x == 0.2 else 0.0))
    assert result["error_pct"] == pytest.approx(0.4, rel=0.01)


def test_over_range_missing_or_last_fails():
    without = SCHEDULE[:3] + [(-0.49, 0.4)] + SCHEDULE[4:]
    with pytest.raises(rf.BenchError, match="over-range"):
        run(synthetic(without))
    last = without + [(-0.6, 0.4)]
    with pytest.raises(rf.BenchError, match="over-range"):
        run(synthetic(last), expect=10)


def test_decision_region_without_small_residue_fails():
    # no residue near -0.1 V with d = 0
    schedule = SCHEDULE[:8] + [(0.05, 0.35)]
    with pytest.raises(rf.BenchError, match="d = \\+0"):
        run(synthetic(schedule))


def test_small_residue_after_each_large_sign_is_required():
    # the over-range input followed by a large residue, so no small one follows a large negative one
    schedule = SCHEDULE[:4] + [(0.49, 0.4)] + SCHEDULE[4:]
    with pytest.raises(rf.BenchError, match="large negative"):
        run(synthetic(schedule), expect=10)
    # and the same on the positive side
    schedule = SCHEDULE[:2] + [(-0.49, 0.4)] + SCHEDULE[2:]
    with pytest.raises(rf.BenchError, match="large positive"):
        run(synthetic(schedule), expect=10)


def test_wrong_next_stage_decisions_are_counted():
    assert run(synthetic(SCHEDULE, flip_next=True))["next_stage_wrong"] > 0


def test_decision_sign_matters():
    table = synthetic(SCHEDULE)
    table["v(dhi)"], table["v(dlo)"] = table["v(dlo)"].copy(), table["v(dhi)"].copy()
    found = rf.conversions(table, 0.5)
    assert [one["d"] for one in found[1:4]] == [-1, 1, 1]
    with pytest.raises(rf.BenchError):
        rf.figures(found, 0.5, 9)


def test_wrong_count_fails():
    with pytest.raises(rf.BenchError, match="not 12"):
        run(synthetic(SCHEDULE), expect=12)


def test_reset_error_is_a_share_of_the_previous_residue():
    # 0.03% left of every previous residue, read where the clock falls and taken against the zero-input conversion
    result = run(synthetic(SCHEDULE, reset_share=lambda previous: 3e-4, vg_offset=2e-3))
    assert result["reset_error_pct"] == pytest.approx(0.03, rel=0.01)


def test_reset_error_follows_the_residue_it_comes_from():
    # only what follows the over-range input (residue -0.7 V) is left on vg: 0.1% of it
    result = run(synthetic(SCHEDULE, reset_share=lambda previous: 1e-3 if previous == -0.6 else 0.0))
    assert result["reset_error_pct"] == pytest.approx(0.1, rel=0.01)


def test_reset_worst_is_found_in_either_order():
    # unequal leftovers after +0.49 and -0.6 V, with the two pairs swapped in the schedule
    shares = {0.49: 5e-4, -0.6: 2e-4}
    backward = SCHEDULE[:1] + [(-0.6, 0.4), (0.2, 0.4), (0.49, 0.4), (-0.2, 0.4)] + SCHEDULE[5:]
    first = run(synthetic(SCHEDULE, reset_share=lambda previous: shares.get(previous, 0.0)))["reset_error_pct"]
    second = run(synthetic(backward, reset_share=lambda previous: shares.get(previous, 0.0)))["reset_error_pct"]
    assert first == pytest.approx(0.05, rel=0.01)
    assert second == pytest.approx(first, rel=1e-6)


def test_bias_kick_known_answer():
    # 0.2 mV per volt of the previous ideal residue, the worst after the over-range input (-0.7 V),
    # on a static 3 mV between the lines that the zero-input conversion takes away
    table = synthetic(SCHEDULE, bias_kick=lambda previous: 2e-4 * ideal(previous), bias_offset=3e-3)
    assert kick(table) == pytest.approx(0.14, rel=0.01)


def test_bias_kick_either_sign():
    # 0.05 mV after positive residues only, then 0.08 mV the other way after negative ones only
    positive = synthetic(SCHEDULE, bias_kick=lambda previous: 5e-5 if ideal(previous) > 0.05 else 0.0)
    negative = synthetic(SCHEDULE, bias_kick=lambda previous: -8e-5 if ideal(previous) < -0.05 else 0.0)
    assert kick(positive) == pytest.approx(0.05, rel=0.01)
    assert kick(negative) == pytest.approx(0.08, rel=0.01)


def test_bias_kick_from_case_file():
    # ibias1 - ibias2 is 1.0 mV at 100 ns (the zero-input conversion), 1.25 mV at 200 ns and 0.9 mV at 300 ns
    table = rf.read_table(CASES / "residue_bias_lines.data")
    found = [{"sample": 100e-9, "x": 0.0, "common": 0.4}, {"sample": 200e-9, "x": 0.49, "common": 0.4},
             {"sample": 300e-9, "x": -0.2, "common": 0.4}]
    kicks = [value for _, value in rf.bias_kicks(table, found)]
    assert kicks == pytest.approx([0.0, 0.25e-3, -0.1e-3], abs=1e-9)


def test_bias_kick_missing_line_fails():
    table = rf.read_table(CASES / "residue_bias_one_line.data")
    with pytest.raises(rf.BenchError, match="ibias2"):
        rf.bias_kicks(table, [{"sample": 100e-9, "x": 0.0, "common": 0.4}])
    table = synthetic(SCHEDULE)
    del table["v(xdut.ibias1)"]
    with pytest.raises(rf.BenchError, match="ibias1"):
        kick(table)


def test_missing_columns_fail():
    table = synthetic(SCHEDULE)
    del table["v(xdut.vgp)"]
    with pytest.raises(rf.BenchError):
        run(table)


def test_no_large_residue_fails():
    schedule = [(0, 0.4), (0, 0.4), (0, 0.45), (0, 0.35), (0.1, 0.4)]
    with pytest.raises(rf.BenchError, match="large residue"):
        run(synthetic(schedule), expect=5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rf.BenchError):
        rf.read_table(tmp_path / "absent.data")
    bad = tmp_path / "bad.data"
    bad.write_text("time v(clk)\n0 1\n1e-9 x\n")
    with pytest.raises(rf.BenchError):
        rf.read_table(bad)


def test_file_round_trip(tmp_path, capsys):
    table = synthetic(SCHEDULE, bias_kick=lambda previous: 1e-4 * ideal(previous))
    names = ["time"] + [name for name in table if name != "time"]
    path = tmp_path / "residue.data"
    rows = np.array([table[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert rf.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "bias_kick_mv = 0.07\n" in printed
    assert "over range, left out of error_pct" in printed


def test_residue_is_read_ahead_of_the_load_edge():
    # the +0.49 V conversion is read where lph1 falls, 301 ns into the record
    table = synthetic(SCHEDULE)
    edge = (table["time"] >= 300.8e-9) & (table["time"] < 301.2e-9)
    table["v(voutp)"][edge] += 2e-3
    table["v(voutn)"][edge] -= 2e-3
    assert run(table)["error_pct"] < 1e-6

    moved = synthetic(SCHEDULE)
    early = (moved["time"] >= 300.3e-9) & (moved["time"] < 301.2e-9)
    moved["v(voutp)"][early] += 2e-3
    moved["v(voutn)"][early] -= 2e-3
    assert run(moved)["error_pct"] == pytest.approx(100 * 4e-3 / 0.48, rel=0.01)
