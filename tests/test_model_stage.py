import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.stage import ParameterError, Stage, StageParameters  # noqa: E402

UNIT = 0.25e-12


def parameters(**changes):
    fields = dict(
        vref=0.5, common_mode=0.4,
        units_p=[(UNIT, "d>=0"), (UNIT, "d=+1"), (UNIT, "always"), (UNIT, "always")],
        units_n=[(UNIT, "d<=0"), (UNIT, "d=-1"), (UNIT, "always"), (UNIT, "always")],
        feedback_own_p=3 * UNIT, feedback_cross_p=UNIT, feedback_own_n=3 * UNIT, feedback_cross_n=UNIT,
        loop_gain_diff=1e12, loop_gain_cm=1e12, offset=0.0, threshold_hi=0.125, threshold_lo=-0.125,
        noise_input=0.0, slew_rate=1e12, time_constant=1e-12, amplify_time=40e-9)
    fields.update(changes)
    return StageParameters(**fields)


# residue

@pytest.mark.parametrize("x, d", [(0.3, 1), (0.3, 0), (-0.2, -1), (0.1, 0), (-0.45, -1), (0.45, 1)])
def test_equal_units_give_two_x_minus_d_vref(x, d):
    assert Stage(parameters()).residue(x, d) == pytest.approx(2 * x - d * 0.5, abs=1e-9)


def test_loop_gain_scales_the_residue():
    stage = Stage(parameters(loop_gain_diff=1000.0))
    assert stage.residue(0.2, 0) == pytest.approx(0.4 * 1000 / 1001, rel=1e-9)


def test_gain_follows_the_feedback_difference():
    # sampling 4 units over Ccm1 - Ccm2: with Ccm2 tied to its own output the gain is 4 / 4
    stage = Stage(parameters(feedback_cross_p=0.0, feedback_cross_n=0.0, feedback_own_p=4 * UNIT,
                             feedback_own_n=4 * UNIT))
    assert stage.ideal_gain() == pytest.approx(1.0, rel=1e-9)
    assert Stage(parameters()).ideal_gain() == pytest.approx(2.0, rel=1e-9)


def test_one_large_sampling_unit_moves_gain_and_reference():
    # one p unit 2% large: differential output is (Qp - Qn) / (Ccm1 - Ccm2)
    units = [(1.02 * UNIT, "d>=0"), (UNIT, "d=+1"), (UNIT, "always"), (UNIT, "always")]
    stage = Stage(parameters(units_p=units))
    x, d = 0.2, 1
    charge_p = sum(c * (0.4 + x / 2 - 0.5) for c, _ in units)
    charge_n = UNIT * (0.4 - x / 2) + UNIT * (0.4 - x / 2) + 2 * UNIT * (0.4 - x / 2 - 0.5)
    assert stage.residue(x, d) == pytest.approx((charge_p - charge_n) / (2 * UNIT), rel=1e-9)


def test_offset_adds_at_the_output():
    assert Stage(parameters(offset=4e-3)).residue(0.1, 0) == pytest.approx(0.204, abs=1e-9)


def test_arrays_of_inputs():
    stage = Stage(parameters())
    x = np.array([-0.3, 0.0, 0.3])
    assert np.allclose(stage.residue(x, stage.decide(x)), [-0.1, 0.0, 0.1], atol=1e-9)


# decision

def test_decisions_use_each_threshold():
    stage = Stage(parameters(threshold_hi=0.14, threshold_lo=-0.10))
    assert [int(stage.decide(x)) for x in (0.139, 0.141, -0.099, -0.101)] == [0, 1, 0, -1]


# settling

def test_linear_settling_leaves_exp_minus_t_over_tau():
    stage = Stage(parameters(time_constant=10e-9))
    assert stage.residue(0.2, 0) == pytest.approx(0.4 * (1 - math.exp(-4)), rel=1e-9)


def test_slewing_then_linear():
    # 0.4 V at 50 V/us and 2 ns: slews for 8 - 2 = 6 ns, then SR tau = 0.1 V decays for 34 ns
    stage = Stage(parameters(slew_rate=50e6, time_constant=2e-9))
    assert stage.residue(0.2, 0) == pytest.approx(0.4 - 0.1 * math.exp(-17), abs=1e-12)
    slow = Stage(parameters(slew_rate=50e6, time_constant=2e-9, amplify_time=5e-9))
    assert slow.residue(0.2, 0) == pytest.approx(0.25, rel=1e-9)
    assert slow.residue(-0.2, 0) == pytest.approx(-0.25, rel=1e-9)


# common mode and noise

def test_common_mode_gain_is_one_with_equal_units():
    assert Stage(parameters(loop_gain_cm=99.0)).common_mode_gain() == pytest.approx(0.99, rel=1e-6)


def test_noise_is_input_referred():
    stage = Stage(parameters(noise_input=1e-3), np.random.default_rng(1))
    residues = stage.residue(np.zeros(20000), np.zeros(20000, dtype=int))
    assert np.std(residues) == pytest.approx(2e-3, rel=0.03)
    assert Stage(parameters(noise_input=1e-3)).residue(0.0, 0) == 0.0


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "stage.json"
    parameters(offset=1e-3).to_json(path)
    assert StageParameters.from_json(path) == parameters(offset=1e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        StageParameters.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda f: f.pop("loop_gain_diff"),
    lambda f: f.update(offset="4 mV"),
    lambda f: f.update(offset=float("nan")),
    lambda f: f.update(time_constant=0),
    lambda f: f.update(threshold_hi=-0.2),
    lambda f: f.update(units_p=[[UNIT, "sometimes"]]),
    lambda f: f.update(units_n=[]),
    lambda f: f.update(extra=1.0),
])
def test_garbled_parameters_fail(tmp_path, change):
    fields = dict(parameters().__dict__)
    change(fields)
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(ParameterError):
        StageParameters.from_json(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text('{"vref": 0.5,')
    with pytest.raises(ParameterError, match="not JSON"):
        StageParameters.from_json(path)
