"""Ten-bit pipeline of eight 1.5-bit model stages and a 2-bit flash, with its SNDR and linearity figures."""

from dataclasses import dataclass
from math import gcd

import numpy as np

STAGES = 8
BITS = 10
CODES = 2 ** BITS
DECISIONS = (-1, 0, 1)

# 510 = 2^9 - 2 brings every decision at -1 with flash code 0 to code 0
CODE_OFFSET = 510

# Fewer hits a code than this leave the DNL in steps coarser than a quarter LSB.
MIN_HITS_PER_CODE = 4


class Pipeline:
    """Eight stages in signal order, then a 2-bit flash on the last residue.

    Code k covers -vref + k LSB <= x < -vref + (k + 1) LSB, with 1 LSB = 2 vref / 1024 (truncation, no half-LSB shift).
    """

    def __init__(self, stages, vref, flash_thresholds=None):
        self.stages = list(stages)
        if len(self.stages) != STAGES:
            raise ValueError(f"a {BITS}-bit pipeline takes {STAGES} stages, got {len(self.stages)}")
        if not vref > 0:
            raise ValueError(f"vref must be positive, got {vref}")
        self.vref = float(vref)

        # A stage vref far from ours is most likely a unit slip (mV against V), so it is refused.
        for number, stage in enumerate(self.stages, start=1):
            if not np.isclose(stage.vref, self.vref, rtol=0.1):
                raise ValueError(f"stage {number} has vref {stage.vref}, the pipeline {self.vref}")

        if flash_thresholds is None:
            flash_thresholds = (-self.vref / 2, 0.0, self.vref / 2)
        thresholds = np.asarray(flash_thresholds, dtype=float)
        if thresholds.shape != (3,) or not np.all(np.isfinite(thresholds)):
            raise ValueError(f"the flash takes three finite thresholds, got {flash_thresholds}")
        if not np.all(np.diff(thresholds) > 0):
            raise ValueError(f"flash thresholds must rise, got {flash_thresholds}")
        self.flash_thresholds = thresholds

    def convert(self, x):
        """Codes 0 to 1023 for differential inputs x in volts, elementwise."""
        residue = np.asarray(x, dtype=float)
        if residue.size == 0:
            raise ValueError("no input samples")
        if not np.all(np.isfinite(residue)):
            raise ValueError("input holds NaN or infinity")

        # stages
        decisions = []
        for number, stage in enumerate(self.stages, start=1):
            d = self._decide(number, stage, residue)
            residue = np.asarray(stage.residue(residue, d), dtype=float)
            if residue.shape != d.shape:
                raise ValueError(f"stage {number} gave residues of shape {residue.shape} for inputs of shape {d.shape}")
            if not np.all(np.isfinite(residue)):
                raise ValueError(f"stage {number} gave a residue of NaN or infinity")
            decisions.append(d)

        # flash
        flash = sum((residue >= threshold).astype(int) for threshold in self.flash_thresholds)

        # digital correction
        code = sum(d_k * 2 ** (9 - k) for k, d_k in enumerate(decisions, start=1)) + flash + CODE_OFFSET
        return code if code.ndim else int(code)

    @staticmethod
    def _decide(number, stage, x):
        d = np.asarray(stage.decide(x))
        if d.shape != x.shape:
            raise ValueError(f"stage {number} gave decisions of shape {d.shape} for inputs of shape {x.shape}, "
                             "and stages must work elementwise on arrays")
        valid = np.isin(d, DECISIONS)
        if not valid.all():
            raise ValueError(f"stage {number} decided {d[~valid].flat[0]}, outside -1, 0 and +1")
        return d.astype(int)


def check_coherent(samples, cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    if int(samples) != samples or samples < 4 or samples <= 2 * cycles:
        raise ValueError(f"{samples} samples are too few for {cycles} cycles, "
                         "which must lie below Nyquist with at least one other bin")
    common = gcd(int(samples), int(cycles))
    if common != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples share the factor {common}, "
                         "so the record repeats itself and hides noise in the harmonics")


def coherent_sine(samples, cycles, amplitude, offset=0.0):
    """Sine of exactly `cycles` periods over `samples` points."""
    check_coherent(samples, cycles)
    n = np.arange(int(samples))
    return offset + amplitude * np.sin(2 * np.pi * int(cycles) * n / int(samples))


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine from its FFT, with no window.

    The signal is bin `cycles`, and every other bin from 1 to Nyquist counts as noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"the record must be one-dimensional, got shape {record.shape}")
    check_coherent(record.size, cycles)
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds NaN or infinity")

    # one-sided power
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2

    signal = power[int(cycles)]
    noise = power[1:].sum() - signal
    if signal == 0 and noise == 0:
        raise ValueError("the record holds no power outside DC")
    if noise == 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))


@dataclass
class Linearity:
    """DNL and INL in LSB of the inner codes 1 to 1022, their worst absolute values and the missing codes."""

    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    dnl_worst: float
    inl_worst: float
    missing: np.ndarray


def inl_dnl(codes=None, *, histogram=None):
    """DNL and INL in LSB by code density, from the codes of a slow ramp or from their histogram.

    The ramp must run a little past both ends of the range, and the end codes 0 and 1023 are left out.
    INL is endpoint-corrected, through the first and last inner transitions, and inl[i] is the error of the
    transition at the top of code codes[i].
    """
    if (codes is None) == (histogram is None):
        raise TypeError("give either the ramp codes or their histogram")

    if histogram is None:
        histogram = code_histogram(codes)
    else:
        histogram = np.asarray(histogram)
        if histogram.shape != (CODES,):
            raise ValueError(f"the histogram must hold {CODES} counts, got shape {histogram.shape}")
        if not np.all(np.isfinite(histogram)) or np.any(histogram < 0) or np.any(histogram != np.round(histogram)):
            raise ValueError("histogram counts must be whole numbers of zero or more")

    # coverage
    if histogram.sum() == 0:
        raise ValueError("the histogram has no hits")
    for end in (0, CODES - 1):
        if histogram[end] == 0:
            raise ValueError(f"code {end} has no hits, so the ramp does not run past that end of the range")
    inner = histogram[1:-1].astype(float)
    if inner.mean() < MIN_HITS_PER_CODE:
        raise ValueError(f"{inner.mean():.2f} hits a code on average are too few, "
                         f"at least {MIN_HITS_PER_CODE} are needed")

    # code density
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inner_codes = np.arange(1, CODES - 1)
    return Linearity(
        codes=inner_codes,
        dnl=dnl,
        inl=inl,
        dnl_worst=float(np.abs(dnl).max()),
        inl_worst=float(np.abs(inl).max()),
        missing=inner_codes[inner == 0],
    )


def code_histogram(codes):
    values = np.asarray(codes)
    if values.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.issubdtype(values.dtype, np.floating) or not np.all(values == np.round(values)):
            raise ValueError("codes must be whole numbers")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"codes must lie in 0 to {CODES - 1}, got {values.min()} to {values.max()}")
    return np.bincount(values.astype(int).ravel(), minlength=CODES)
