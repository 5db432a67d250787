import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.pipeline import CODES, Pipeline, coherent_sine, inl_dnl, sndr_db  # noqa: E402

VREF = 0.5
LSB = 2 * VREF / CODES
SAMPLES = 4096
CYCLES = 1021
RAMP = np.linspace(-1.02 * VREF, 1.02 * VREF, 2 ** 17)
RANDOM = np.random.default_rng(7).uniform(-VREF, VREF, 100_000)


class IdealStage:
    vref = VREF

    def decide(self, x):
        return np.where(x > VREF / 4, 1, np.where(x < -VREF / 4, -1, 0))

    def residue(self, x, d):
        return 2 * x - d * VREF


class ErrorStage(IdealStage):
    """Comparator threshold shifts, gain error and a reference sign on top of the ideal stage.

    The gain scales the reference term as well, because the stage switches vref onto its own sampling
    capacitors and a closed-loop gain error then acts on the whole residue.
    """

    def __init__(self, low_shift=0.0, high_shift=0.0, gain=2.0, reference_sign=1):
        self.low = -VREF / 4 + low_shift
        self.high = VREF / 4 + high_shift
        self.gain = gain
        self.reference_sign = reference_sign

    def decide(self, x):
        return np.where(x > self.high, 1, np.where(x < self.low, -1, 0))

    def residue(self, x, d):
        return self.gain / 2 * (2 * x - self.reference_sign * d * VREF)


def pipeline(first=None, rest=None, **options):
    stages = [first or IdealStage()] + [rest or IdealStage() for _ in range(7)]
    return Pipeline(stages, VREF, **options)


def ideal_codes(x):
    return np.clip(np.floor((x + VREF) / (2 * VREF) * CODES), 0, CODES - 1).astype(int)


# ideal pipeline

def test_ideal_codes_are_the_truncated_input():
    x = np.concatenate([RANDOM, [-0.6, -VREF, 0.0, VREF - LSB / 4, 0.6]])
    assert np.array_equal(pipeline().convert(x), ideal_codes(x))


def test_scalar_input_gives_one_code():
    assert pipeline().convert(0.0) == 512
    assert pipeline().convert(-VREF) == 0


def test_ideal_sndr_is_that_of_ten_bits():
    codes = pipeline().convert(coherent_sine(SAMPLES, CYCLES, VREF))
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_ideal_ramp_is_linear():
    result = inl_dnl(pipeline().convert(RAMP))
    assert result.dnl_worst < 0.05
    assert result.inl_worst < 0.05
    assert result.missing.size == 0


# comparator redundancy

SHIFTS = [(0.1, 0.1), (-0.1, -0.1), (-0.1, 0.1), (0.1, -0.1), (0.0, 0.1), (-0.1, 0.0)]


@pytest.mark.parametrize("low_shift, high_shift", SHIFTS)
def test_threshold_errors_up_to_100_mv_change_no_code(low_shift, high_shift):
    stage = ErrorStage(low_shift, high_shift)
    assert np.array_equal(pipeline(stage, stage).convert(RANDOM), pipeline().convert(RANDOM))


def test_random_threshold_errors_up_to_100_mv_change_no_code():
    shifts = np.random.default_rng(3).uniform(-0.1, 0.1, (8, 2))
    stages = [ErrorStage(low, high) for low, high in shifts]
    assert np.array_equal(Pipeline(stages, VREF).convert(RANDOM), pipeline().convert(RANDOM))


@pytest.mark.parametrize("low_shift, high_shift, side", [(0.0, 0.13, 1), (-0.13, 0.0, -1)])
def test_threshold_error_of_130_mv_breaks_codes_past_half_vref(low_shift, high_shift, side):
    # the first residue leaves +-vref only between vref / 2 and the shifted threshold
    codes = pipeline(ErrorStage(low_shift, high_shift)).convert(RANDOM)
    changed = codes != pipeline().convert(RANDOM)
    window = (side * RANDOM > VREF / 2) & (side * RANDOM <= VREF / 4 + 0.13)
    assert changed.any()
    assert np.array_equal(changed, window)


def test_threshold_error_of_130_mv_in_every_stage_changes_codes():
    stage = ErrorStage(-0.13, 0.13)
    assert (pipeline(stage, stage).convert(RANDOM) != pipeline().convert(RANDOM)).any()


# first-stage gain error

EPSILON = 0.005


def expected_dnl(epsilon):
    """DNL of an ideal pipeline whose first stage has gain 2 (1 - epsilon), in LSB.

    The output reads (1 - epsilon) x + epsilon d vref / 2, so it jumps by epsilon vref / 2 where d steps
    at x = +-vref / 4. The jump is centred on the boundaries of codes 383/384 and 639/640, and the codes
    under it lose (or, for epsilon < 0, gain) that part of their width.
    """
    jump = epsilon * VREF / 2 / LSB
    bottom = np.arange(1, CODES - 1, dtype=float)
    width = np.ones_like(bottom)
    for boundary in (CODES * 3 / 8, CODES * 5 / 8):
        low, high = boundary - abs(jump) / 2, boundary + abs(jump) / 2
        overlap = np.clip(np.minimum(bottom + 1, high) - np.maximum(bottom, low), 0, None)
        width -= np.sign(jump) * overlap
    width = np.clip(width, 0, None)
    return width / width.mean() - 1


def expected_sndr_db(epsilon, amplitude):
    """Quantisation noise plus the power of the jumps' staircase left after its fit to the sine."""
    step = epsilon * VREF / 2
    threshold = VREF / 4
    mean_d_squared = 1 - 2 / np.pi * np.arcsin(threshold / amplitude)
    mean_d_x = 2 / np.pi * np.sqrt(amplitude ** 2 - threshold ** 2)
    mean_x_squared = amplitude ** 2 / 2
    distortion = step ** 2 * (mean_d_squared - mean_d_x ** 2 / mean_x_squared)
    signal = ((1 - epsilon) * amplitude + step * mean_d_x / mean_x_squared * amplitude) ** 2 / 2
    return 10 * np.log10(signal / (LSB ** 2 / 12 + distortion))


def test_expected_dnl_at_the_major_transitions():
    dnl = expected_dnl(EPSILON)
    assert dnl[639 - 1] == pytest.approx(-0.639, abs=0.001)
    assert dnl[384 - 1] == pytest.approx(-0.639, abs=0.001)
    assert dnl[100 - 1] == pytest.approx(0.0025, abs=0.0001)
    assert expected_dnl(2 * EPSILON)[[383 - 1, 384 - 1, 639 - 1, 640 - 1]].tolist() == [-1, -1, -1, -1]


def test_gain_error_dnl_matches_the_analytic_one():
    result = inl_dnl(pipeline(ErrorStage(gain=2 * (1 - EPSILON))).convert(RAMP))
    dnl = expected_dnl(EPSILON)
    assert np.abs(result.dnl - dnl).max() < 0.05
    assert np.abs(result.inl - np.cumsum(dnl)).max() < 0.1
    assert result.dnl[[383 - 1, 384 - 1, 639 - 1, 640 - 1]] == pytest.approx(-0.639, abs=0.05)
    assert result.inl_worst == pytest.approx(0.96, abs=0.1)


@pytest.mark.parametrize("wrong", [-EPSILON, 2 * EPSILON, EPSILON / 2])
def test_gain_error_dnl_tells_sign_and_size(wrong):
    result = inl_dnl(pipeline(ErrorStage(gain=2 * (1 - EPSILON))).convert(RAMP))
    assert np.abs(result.dnl - expected_dnl(wrong)).max() > 0.25


def test_gain_error_of_twice_the_size_gives_missing_codes():
    result = inl_dnl(pipeline(ErrorStage(gain=2 * (1 - 2 * EPSILON))).convert(RAMP))
    assert result.missing.tolist() == [383, 384, 639, 640]


def test_gain_error_lowers_sndr_as_expected():
    codes = pipeline(ErrorStage(gain=2 * (1 - EPSILON))).convert(coherent_sine(SAMPLES, CYCLES, VREF))
    sndr = sndr_db(codes, CYCLES)
    assert sndr < 6.02 * 10 + 1.76 - 3
    assert sndr == pytest.approx(expected_sndr_db(EPSILON, VREF), abs=0.3)


def test_gain_on_the_input_term_alone_only_scales_full_scale():
    # 2 (1 - epsilon) x - d vref makes the digital sum read (1 - epsilon) x, with no jump at all
    class InputGainStage(IdealStage):
        def residue(self, x, d):
            return 2 * (1 - EPSILON) * x - d * VREF

    codes = pipeline(InputGainStage()).convert(RANDOM)
    assert np.array_equal(codes, ideal_codes((1 - EPSILON) * RANDOM))


# swapped reference sign

@pytest.mark.parametrize("rest", [None, ErrorStage(reference_sign=-1)], ids=["first stage", "every stage"])
def test_swapped_reference_sign_is_caught(rest):
    swapped = pipeline(ErrorStage(reference_sign=-1), rest)
    sndr = sndr_db(swapped.convert(coherent_sine(SAMPLES, CYCLES, VREF)), CYCLES)
    result = inl_dnl(swapped.convert(RAMP))
    assert sndr < 20
    assert result.missing.size > 500
    assert result.inl_worst > 100


# flash thresholds

def test_flash_threshold_error_shows_in_alternate_codes():
    # a middle threshold vref / 8 high is a quarter LSB, and the flash code sets the code's parity
    shifted = pipeline(flash_thresholds=(-VREF / 2, VREF / 8, VREF / 2))
    result = inl_dnl(shifted.convert(RAMP))
    assert result.dnl_worst == pytest.approx(0.25, abs=0.03)
    assert np.all(result.dnl[0::2] > 0.2)
    assert np.all(result.dnl[1::2] < -0.2)
    assert np.abs(shifted.convert(RANDOM) - pipeline().convert(RANDOM)).max() == 1


# SNDR from the FFT

RECORD = 2 ** 14
RECORD_CYCLES = 1001


@pytest.mark.parametrize("bin_", [3 * RECORD_CYCLES, 17, RECORD // 2 - 1])
def test_sndr_of_a_sine_and_a_tone(bin_):
    n = np.arange(RECORD)
    tone = 1e-3 * np.cos(2 * np.pi * bin_ * n / RECORD + 0.3)
    record = coherent_sine(RECORD, RECORD_CYCLES, 1.0, offset=512) + tone
    assert sndr_db(record, RECORD_CYCLES) == pytest.approx(60.0, abs=0.2)


def test_sndr_counts_the_nyquist_bin_once():
    tone = 1e-3 * (-1.0) ** np.arange(RECORD)
    record = coherent_sine(RECORD, RECORD_CYCLES, 1.0) + tone
    assert sndr_db(record, RECORD_CYCLES) == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.2)


@pytest.mark.parametrize("rms", [1e-3, 1e-2])
def test_sndr_of_a_sine_in_white_noise(rms):
    noise = np.random.default_rng(11).normal(0, rms, RECORD)
    record = coherent_sine(RECORD, RECORD_CYCLES, 1.0) + noise
    # DC and the signal's two bins take 3 of RECORD bins of the noise
    expected = 10 * np.log10(0.5 / (rms ** 2 * (RECORD - 3) / RECORD))
    assert sndr_db(record, RECORD_CYCLES) == pytest.approx(expected, abs=0.2)


def test_coherent_sine_has_the_asked_cycles():
    record = coherent_sine(64, 5, 2.0, offset=1.0)
    spectrum = np.abs(np.fft.rfft(record - 1.0))
    assert np.argmax(spectrum) == 5
    assert record.mean() == pytest.approx(1.0)
    assert record.max() == pytest.approx(3.0, abs=0.02)


# bad input

def test_cycles_not_coprime_fail():
    with pytest.raises(ValueError, match="share the factor 4"):
        coherent_sine(4096, 1020, 1.0)
    with pytest.raises(ValueError, match="share the factor"):
        sndr_db(np.ones(4096), 1024)


@pytest.mark.parametrize("samples, cycles", [(10, 5), (3, 1), (2, 1)])
def test_too_few_samples_fail(samples, cycles):
    with pytest.raises(ValueError, match="too few"):
        coherent_sine(samples, cycles, 1.0)
    with pytest.raises(ValueError, match="too few"):
        sndr_db(np.arange(samples), cycles)


@pytest.mark.parametrize("cycles", [0, -3, 2.5])
def test_bad_cycles_fail(cycles):
    with pytest.raises(ValueError, match="positive whole"):
        sndr_db(coherent_sine(4096, 3, 1.0), cycles)


def test_bad_records_fail():
    with pytest.raises(ValueError, match="NaN"):
        sndr_db(np.full(4096, np.nan), 3)
    with pytest.raises(ValueError, match="no power"):
        sndr_db(np.full(4096, 512.0), 3)
    with pytest.raises(ValueError, match="one-dimensional"):
        sndr_db(np.ones((64, 64)), 3)


@pytest.mark.parametrize("bad", [-1, CODES, 3.5, np.nan])
def test_codes_out_of_range_fail(bad):
    codes = np.append(pipeline().convert(RAMP).astype(float), bad)
    with pytest.raises(ValueError, match="codes must"):
        inl_dnl(codes)


def test_histogram_with_no_hits_fails():
    with pytest.raises(ValueError, match="no hits"):
        inl_dnl(histogram=np.zeros(CODES, dtype=int))


def test_bad_histograms_fail():
    with pytest.raises(ValueError, match="1024 counts"):
        inl_dnl(histogram=np.full(CODES - 2, 100))
    negative = np.full(CODES, 100)
    negative[7] = -1
    with pytest.raises(ValueError, match="whole numbers"):
        inl_dnl(histogram=negative)
    with pytest.raises(ValueError, match="too few"):
        inl_dnl(histogram=np.ones(CODES, dtype=int))
    with pytest.raises(TypeError):
        inl_dnl()
    with pytest.raises(TypeError):
        inl_dnl(np.arange(CODES), histogram=np.full(CODES, 100))


def test_ramp_short_of_full_scale_fails():
    with pytest.raises(ValueError, match="code 0 has no hits"):
        inl_dnl(pipeline().convert(np.linspace(-0.49, 0.51, 2 ** 17)))
    with pytest.raises(ValueError, match="code 1023 has no hits"):
        inl_dnl(pipeline().convert(np.linspace(-0.51, 0.49, 2 ** 17)))


def test_missing_code_reads_minus_one():
    histogram = np.full(CODES, 100)
    histogram[300] = 0
    result = inl_dnl(histogram=histogram)
    assert result.dnl[300 - 1] == pytest.approx(-1)
    assert result.missing.tolist() == [300]


@pytest.mark.parametrize("count", [0, 7, 9])
def test_wrong_number_of_stages_fails(count):
    with pytest.raises(ValueError, match="takes 8 stages"):
        Pipeline([IdealStage() for _ in range(count)], VREF)


def test_decision_outside_the_three_values_fails():
    class BadStage(IdealStage):
        def decide(self, x):
            return 2 * super().decide(x)

    with pytest.raises(ValueError, match="stage 4 decided -?2,"):
        Pipeline([IdealStage()] * 3 + [BadStage()] + [IdealStage()] * 4, VREF).convert(RANDOM)


def test_scalar_only_stage_fails():
    class ScalarStage(IdealStage):
        def decide(self, x):
            return 0

    with pytest.raises(ValueError, match="elementwise"):
        pipeline(ScalarStage()).convert(RANDOM)


def test_bad_pipeline_setup_fails():
    class MillivoltStage(IdealStage):
        vref = 500.0

    with pytest.raises(ValueError, match="stage 1 has vref 500"):
        pipeline(MillivoltStage())
    with pytest.raises(ValueError, match="positive"):
        Pipeline([IdealStage()] * 8, 0.0)
    with pytest.raises(ValueError, match="three finite"):
        pipeline(flash_thresholds=(-0.25, 0.25))
    with pytest.raises(ValueError, match="must rise"):
        pipeline(flash_thresholds=(0.25, 0.0, -0.25))


def test_non_finite_input_and_residue_fail():
    with pytest.raises(ValueError, match="NaN"):
        pipeline().convert([0.1, np.nan])

    class BrokenStage(IdealStage):
        def residue(self, x, d):
            return np.where(d == 1, np.inf, super().residue(x, d))

    with pytest.raises(ValueError, match="stage 1 gave a residue"):
        pipeline(BrokenStage()).convert(RANDOM)


def test_empty_input_fails():
    with pytest.raises(ValueError, match="no input samples"):
        pipeline().convert([])
