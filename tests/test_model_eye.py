import numpy as np
import pytest
from scipy import stats

from benches.farend import prbs7
from benches.measure import margin_at, sampling_margin
from model import eye

UI = 1e-9
STEP = UI / eye.STEPS
Q_1E12 = stats.norm.isf(1e-12)


def rectangle(amplitude=0.2, delay=14e-9, post=0.0, length=40e-9):
    """One bit of `amplitude` arriving after `delay`, with a post-cursor of `post` in the next bit."""
    times = np.arange(0, length, STEP)
    pulse = np.where((times >= delay) & (times < delay + UI), amplitude, 0.0)
    pulse += np.where((times >= delay + UI) & (times < delay + 2 * UI), post, 0.0)
    return pulse


# sampling margin

def test_margin_is_the_nearer_side_in_either_order():
    assert sampling_margin([0.3, -0.1], [1, 0]) == pytest.approx(0.1)
    assert sampling_margin([0.1, -0.3], [1, 0]) == pytest.approx(0.1)
    assert sampling_margin([-0.1, 0.3], [0, 1]) == pytest.approx(0.1)


def test_threshold_moves_the_margin_towards_the_nearer_side():
    assert sampling_margin([0.3, -0.3], [1, 0], threshold=0.05) == pytest.approx(0.25)
    assert sampling_margin([0.3, -0.3], [1, 0], threshold=-0.05) == pytest.approx(0.25)
    assert sampling_margin([0.3, -0.1], [1, 0], threshold=0.05) == pytest.approx(0.15)


def test_wrong_side_sample_gives_a_negative_margin():
    assert sampling_margin([0.3, 0.02, -0.2], [1, 0, 0]) == pytest.approx(-0.02)


@pytest.mark.parametrize("samples, bits", [([0.1, np.nan], [1, 0]), ([0.1], [1, 0]), ([0.1, 0.2], [1, 2])])
def test_garbled_samples_raise(samples, bits):
    with pytest.raises(ValueError):
        sampling_margin(samples, bits)


# superposition against the waveform measure

def test_pattern_margin_of_a_clean_pulse_is_its_amplitude():
    bits = prbs7(0x5A, 200)
    edges = np.arange(bits.size) * UI
    margin = eye.pattern_margin(rectangle(0.2), STEP, bits, edges, 14.5e-9)
    assert margin == pytest.approx(0.2, abs=1e-9)


def test_pattern_margin_loses_the_post_cursor():
    bits = prbs7(0x5A, 200)
    edges = np.arange(bits.size) * UI
    for post in (0.03, -0.03):
        assert eye.pattern_margin(rectangle(0.2, post=post), STEP, bits, edges, 14.5e-9) == pytest.approx(0.17)


def test_superposed_waveform_keeps_the_level_held_before_the_record():
    bits = np.array([1, 1, 0, 1] + [0] * 40)
    edges = np.arange(bits.size) * UI
    times, volts = eye.superpose(rectangle(0.2), STEP, bits, edges)
    assert np.interp(2.5e-9, times, volts) == pytest.approx(0.2)
    assert np.interp(16.5e-9, times, volts) == pytest.approx(-0.2)
    assert np.interp(17.5e-9, times, volts) == pytest.approx(0.2)


def test_waveform_and_model_agree_at_the_same_instants():
    pulse = rectangle(0.2, post=0.05)
    bits = prbs7(0x11, 300)
    edges = np.arange(bits.size) * UI
    times, volts = eye.superpose(pulse, STEP, bits, edges)
    for offset in (14.2e-9, 14.5e-9, 14.9e-9):
        assert margin_at(times, volts, edges, bits, offset) == pytest.approx(
            eye.pattern_margin(pulse, STEP, bits, edges, offset))


# statistical eye

def test_statistical_margin_of_a_clean_pulse_loses_offset_and_noise():
    result = eye.statistical_eye(rectangle(0.2), STEP, UI, offset=0.03, noise=2e-3, jitter=0.02)
    centre = result["margins"][50]
    assert centre == pytest.approx(0.2 - 0.03 - Q_1E12 * 2e-3, abs=2e-4)
    assert result["clean"][50] == pytest.approx(0.2)
    assert result["crossing"] == pytest.approx(14e-9, abs=STEP)


def test_jitter_closes_a_clean_eye_from_its_edges():
    narrow = eye.statistical_eye(rectangle(0.2), STEP, UI, noise=1e-3, jitter=0.0)
    wide = eye.statistical_eye(rectangle(0.2), STEP, UI, noise=1e-3, jitter=0.02)
    low, high = eye.open_span(narrow["phases"], narrow["margins"])
    assert low <= 0.01 and high >= 0.98
    low, high = eye.open_span(wide["phases"], wide["margins"])
    # 0.02 UI rms reaches about 0.14 UI at 1e-12 from each crossing
    assert low == pytest.approx(0.14, abs=0.02)
    assert high == pytest.approx(0.86, abs=0.02)


def test_post_cursor_sign_does_not_matter_to_the_margin():
    plus = eye.statistical_eye(rectangle(0.2, post=0.04), STEP, UI, noise=1e-3, jitter=0.0)
    minus = eye.statistical_eye(rectangle(0.2, post=-0.04), STEP, UI, noise=1e-3, jitter=0.0)
    assert plus["clean"][50] == pytest.approx(0.16)
    assert minus["clean"][50] == pytest.approx(0.16)


def test_open_span_keeps_the_region_of_the_best_phase():
    phases = np.arange(10) / 10
    margins = np.array([-1, 2, 3, -1, 1, 5, 6, 4, -2, -3], float)
    assert eye.open_span(phases, margins) == (0.4, 0.7)
    assert eye.open_span(phases, margins[::-1]) == (0.2, 0.5)
    assert eye.open_span(phases, -np.abs(margins)) is None


def test_fine_phases_sit_between_the_samples():
    phases = np.arange(100) / 100
    values = eye.fine_phase_margins(phases, phases)
    assert values == pytest.approx([0.1, 0.3, 0.5, 0.7, 0.9])


@pytest.mark.parametrize("pulse, step", [
    (np.full(1000, np.nan), STEP),
    (rectangle(0.2), 2 * STEP),
    (-rectangle(0.2), STEP),
    (rectangle(0.2)[:200], STEP),
])
def test_garbled_pulse_raises(pulse, step):
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, step, UI)


# sampler window

def test_window_averages_a_bit_over_its_edges():
    pulse = rectangle(0.2)
    averaged = eye.windowed(pulse, STEP, 0.2 * UI)
    # the sampled bit's edge lies half a grid step ahead of its first point
    edge = int(round(14e-9 / STEP))
    assert averaged[edge] == pytest.approx(0.105, abs=1e-3)
    assert averaged[edge + 5] == pytest.approx(0.155, abs=1e-3)
    assert averaged[edge - 5] == pytest.approx(0.055, abs=1e-3)
    assert averaged[edge + 10] == pytest.approx(0.2, abs=1e-3)
    assert averaged[edge + 50] == pytest.approx(0.2, abs=1e-9)
    assert np.trapezoid(averaged) == pytest.approx(np.trapezoid(pulse), rel=1e-3)
    assert eye.windowed(pulse, STEP, 0.0) == pytest.approx(pulse)


def test_aperture_is_the_eye_of_the_averaged_pulse():
    pulse = rectangle(0.2, post=0.03)
    window = 0.15 * UI
    direct = eye.statistical_eye(pulse, STEP, UI, noise=1e-3, jitter=0.02, aperture=window)
    averaged = eye.statistical_eye(eye.windowed(pulse, STEP, window), STEP, UI, noise=1e-3, jitter=0.02)
    assert direct["margins"] == pytest.approx(averaged["margins"], abs=1e-9)
    assert direct["peak"] == pytest.approx(0.2)
    bare = eye.statistical_eye(pulse, STEP, UI, noise=1e-3, jitter=0.02)
    low, high = eye.open_span(bare["phases"], bare["margins"])
    narrow_low, narrow_high = eye.open_span(direct["phases"], direct["margins"])
    assert narrow_high - narrow_low < high - low


@pytest.mark.parametrize("aperture", [-1e-12, UI, np.nan])
def test_aperture_outside_a_unit_interval_raises(aperture):
    with pytest.raises(ValueError):
        eye.statistical_eye(rectangle(0.2), STEP, UI, aperture=aperture)


# sampling instants

def test_even_instants_sit_on_the_grid():
    instants = np.arange(20) * 200e-12
    assert eye.instant_deviations(instants, 4e-9) == pytest.approx(np.zeros(20), abs=1e-12)


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_a_late_or_early_sampler_keeps_its_sign(shift):
    instants = np.arange(20) * 200e-12
    instants[7] += shift
    deviations = eye.instant_deviations(instants, 4e-9)
    assert deviations[7] == pytest.approx(shift / UI * 19 / 20, abs=1e-9)
    assert deviations[3] == pytest.approx(-shift / UI / 20, abs=1e-9)


def test_a_slow_ring_is_taken_at_four_unit_intervals():
    instants = np.arange(20) * 210e-12
    assert eye.instant_deviations(instants, 4.2e-9) == pytest.approx(np.zeros(20), abs=1e-12)


@pytest.mark.parametrize("instants, period", [
    (np.arange(19) * 200e-12, 3.8e-9),
    (np.arange(20)[::-1] * 200e-12, 4e-9),
    (np.arange(20) * 200e-12, 3.5e-9),
    (np.full(20, np.nan), 4e-9),
    (np.arange(20) * 200e-12 + np.where(np.arange(20) == 5, 110e-12, 0), 4e-9),
])
def test_garbled_instants_raise(instants, period):
    with pytest.raises(ValueError):
        eye.instant_deviations(instants, period)


def test_each_fine_phase_takes_the_worst_of_its_samplers():
    phases = np.arange(100) / 100
    margins = 1 - np.abs(phases - 0.5)
    deviations = np.zeros(20)
    deviations[7] = -0.03
    deviations[12] = 0.02
    deviations[4] = 0.01
    values = eye.fine_phase_margins(phases, margins, deviations=deviations)
    assert values == pytest.approx([0.6, 0.8, 0.97, 0.8, 0.59])
    assert eye.fine_phase_margins(phases, margins, deviations=np.zeros(20)) == pytest.approx(
        eye.fine_phase_margins(phases, margins))
    with pytest.raises(ValueError):
        eye.fine_phase_margins(phases, margins, deviations=np.zeros(19))


def test_sampled_span_shrinks_by_the_spread_of_the_instants():
    deviations = np.zeros(20)
    deviations[2], deviations[9] = -0.02, 0.03
    assert eye.sampled_span((0.3, 0.7), deviations) == pytest.approx((0.32, 0.67))
    assert eye.sampled_span((0.3, 0.7), -deviations) == pytest.approx((0.33, 0.68))
    assert eye.sampled_span((0.5, 0.52), deviations) is None
    assert eye.sampled_span(None, deviations) is None
