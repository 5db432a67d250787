"""Behavioural model of the 1.5-bit residue stage, with parameters from the model bench's runs."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# When each sampling unit's bottom plate goes to VREF in phase 2, by the gate of its reference
# switch: the p side's units follow gte and pos, the n side's lte and neg, two a side always.
RULES = {
    "always": lambda d: np.ones_like(d, dtype=bool),
    "d>=0": lambda d: d >= 0,
    "d=+1": lambda d: d == 1,
    "d<=0": lambda d: d <= 0,
    "d=-1": lambda d: d == -1,
}

NUMBERS = ("vref", "common_mode", "feedback_own_p", "feedback_cross_p", "feedback_own_n", "feedback_cross_n",
           "loop_gain_diff", "loop_gain_cm", "offset", "threshold_hi", "threshold_lo", "noise_input",
           "slew_rate", "time_constant", "amplify_time")


class ParameterError(Exception):
    pass


@dataclass
class StageParameters:
    """Everything the model needs, in volts, farads, seconds and V/s."""

    vref: float
    common_mode: float
    units_p: list            # sampling units of the p side: (capacitance, rule)
    units_n: list
    feedback_own_p: float    # Ccm1, from voutp to vgp
    feedback_cross_p: float  # Ccm2, from voutn to vgp
    feedback_own_n: float
    feedback_cross_n: float
    loop_gain_diff: float    # DC loop gains of the amplification phase
    loop_gain_cm: float
    offset: float            # differential output at zero input, beyond what the capacitors give
    threshold_hi: float      # differential input where d goes from 0 to +1
    threshold_lo: float
    noise_input: float       # rms, input-referred, differential
    slew_rate: float         # differential output
    time_constant: float
    amplify_time: float

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.__dict__, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no parameter file")
        try:
            fields = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        return cls.checked(fields, str(path))

    @classmethod
    def checked(cls, fields, source="parameters"):
        if not isinstance(fields, dict):
            raise ParameterError(f"{source}: not a table of parameters")
        expected = set(NUMBERS) | {"units_p", "units_n"}
        missing = expected - set(fields)
        unknown = set(fields) - expected
        if missing or unknown:
            raise ParameterError(f"{source}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        for name in NUMBERS:
            value = fields[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{source}: {name} is not a finite number ({value!r})")
        for name in ("vref", "feedback_own_p", "feedback_own_n", "loop_gain_diff", "loop_gain_cm",
                     "slew_rate", "time_constant", "amplify_time"):
            if fields[name] <= 0:
                raise ParameterError(f"{source}: {name} must be positive ({fields[name]})")
        if fields["noise_input"] < 0 or fields["feedback_cross_p"] < 0 or fields["feedback_cross_n"] < 0:
            raise ParameterError(f"{source}: negative noise or capacitance")
        if not fields["threshold_lo"] < fields["threshold_hi"]:
            raise ParameterError(f"{source}: threshold_lo must lie below threshold_hi")
        for side in ("units_p", "units_n"):
            units = fields[side]
            if not isinstance(units, list) or not units:
                raise ParameterError(f"{source}: {side} holds no sampling units")
            for unit in units:
                if (not isinstance(unit, (list, tuple)) or len(unit) != 2 or unit[1] not in RULES
                        or isinstance(unit[0], bool) or not isinstance(unit[0], (int, float)) or not unit[0] > 0):
                    raise ParameterError(f"{source}: {side} has a bad unit {unit!r}")
        fields = dict(fields)
        fields["units_p"] = [(float(c), rule) for c, rule in fields["units_p"]]
        fields["units_n"] = [(float(c), rule) for c, rule in fields["units_n"]]
        return cls(**fields)


class Stage:
    """The stage's transfer, decision and residue, for scalars or arrays of inputs.

    Noise is drawn only when a generator is given, so the comparison with the transistors,
    which are silent in a transient, uses a stage without one.
    """

    def __init__(self, parameters, rng=None):
        self.parameters = parameters
        self.vref = parameters.vref
        self.rng = rng

    def decide(self, x):
        p = self.parameters
        x = np.asarray(x, dtype=float)
        return np.where(x > p.threshold_hi, 1, np.where(x < p.threshold_lo, -1, 0))

    def charge_transfer(self, x, d):
        """Output steps of both sides from the reset level, with infinite loop gain.

        The charge on each virtual ground is kept from the end of phase 1 to phase 2:
            Cown_p dVop + Ccross_p dVon = sum_i Cs_i (vinp - b_i(d))
            Ccross_n dVop + Cown_n dVon = sum_i Cs_i (vinn - b_i(d))
        with b_i = VREF where unit i's rule holds for d, and 0 otherwise.
        """
        p = self.parameters
        x = np.asarray(x, dtype=float)
        d = np.asarray(d)
        vinp = p.common_mode + x / 2
        vinn = p.common_mode - x / 2
        charge_p = sum(c * (vinp - p.vref * RULES[rule](d)) for c, rule in p.units_p)
        charge_n = sum(c * (vinn - p.vref * RULES[rule](d)) for c, rule in p.units_n)
        determinant = p.feedback_own_p * p.feedback_own_n - p.feedback_cross_p * p.feedback_cross_n
        step_p = (p.feedback_own_n * charge_p - p.feedback_cross_p * charge_n) / determinant
        step_n = (p.feedback_own_p * charge_n - p.feedback_cross_n * charge_p) / determinant
        return step_p, step_n

    def settled(self, step):
        """What a step reaches after the amplification time: slewing, then one time constant.

        Slewing lasts while the linear response would ask for more than the slew rate, that is
        until |step - v| = SR tau, which takes |step| / SR - tau. The rest settles as exp(-t / tau).
        """
        p = self.parameters
        size = np.abs(step)
        linear = size <= p.slew_rate * p.time_constant
        slewing = np.maximum(size / p.slew_rate - p.time_constant, 0.0)
        left = np.where(linear, size * math.exp(-p.amplify_time / p.time_constant),
                        p.slew_rate * p.time_constant
                        * np.exp(-np.maximum(p.amplify_time - slewing, 0.0) / p.time_constant))
        left = np.where(slewing >= p.amplify_time, size - p.slew_rate * p.amplify_time, left)
        return step - np.sign(step) * np.minimum(left, size)

    def residue(self, x, d):
        """Differential residue in volts: ideally 2x - d VREF."""
        p = self.parameters
        x = np.asarray(x, dtype=float)
        if self.rng is not None and p.noise_input > 0:
            x = x + self.rng.normal(0.0, p.noise_input, size=np.shape(x))
        step_p, step_n = self.charge_transfer(x, d)
        differential = (step_p - step_n) * p.loop_gain_diff / (1 + p.loop_gain_diff)
        return self.settled(differential) + p.offset

    def common_mode_gain(self, x=0.0, d=0, change=0.05):
        """Output common-mode change over an input common-mode change, at fixed x and d."""
        p = self.parameters
        low = Stage(StageParameters(**{**p.__dict__, "common_mode": p.common_mode - change / 2}))
        high = Stage(StageParameters(**{**p.__dict__, "common_mode": p.common_mode + change / 2}))
        mean = [sum(one.charge_transfer(x, d)) / 2 for one in (low, high)]
        return float((mean[1] - mean[0]) / change * p.loop_gain_cm / (1 + p.loop_gain_cm))

    def ideal_gain(self):
        """Differential gain of the capacitor network alone, 2 when every unit is equal."""
        step_p, step_n = self.charge_transfer(np.array([-0.01, 0.01]), np.array([0, 0]))
        return float(((step_p - step_n)[1] - (step_p - step_n)[0]) / 0.02)
