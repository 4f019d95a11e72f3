import numpy as np
import pytest
from scipy import stats

from benches import eye as eye_bench
from model import eye

UI = 1e-9
STEP = UI / eye.STEPS
Q_1E12 = stats.norm.isf(1e-12)


def trapezoid(amplitude, tilt=0.0, delay=14e-9, ramp=0.2e-9, length=40e-9):
    """One bit with ramps of `ramp` centred on its edges and a top that rises by `tilt` over the bit."""
    times = np.arange(0, length, STEP)
    rise = np.clip((times - delay + ramp / 2) / ramp, 0, 1)
    fall = np.clip((times - delay - UI + ramp / 2) / ramp, 0, 1)
    top = amplitude + tilt * ((times - delay) / UI - 0.5)
    return {"pulse": (rise - fall) * top, "step": STEP, "common_mode": 1.2, "noise": 1e-3, "window": 0.0}


def test_flat_bit_gives_its_height_less_offset_and_noise():
    figures = eye_bench.eye_figures(trapezoid(0.2))
    expected = (0.2 - eye_bench.OFFSET_V - Q_1E12 * 1e-3) * 1e3
    assert figures["margin_picked_mv"] == pytest.approx(expected, abs=0.5)
    assert figures["margin_fine_mv"] == pytest.approx(expected, abs=0.5)
    assert figures["pulse_peak_mv"] == pytest.approx(200, abs=0.1)


def test_twice_the_pulse_more_than_doubles_the_margin():
    small = eye_bench.eye_figures(trapezoid(0.1))["margin_picked_mv"]
    large = eye_bench.eye_figures(trapezoid(0.2))["margin_picked_mv"]
    assert large - small == pytest.approx(100, abs=0.5)


def test_picked_window_keeps_its_lower_end_in_either_order():
    flat = eye_bench.eye_figures(trapezoid(0.2))["margin_picked_mv"]
    rising = eye_bench.eye_figures(trapezoid(0.2, 0.1))
    falling = eye_bench.eye_figures(trapezoid(0.2, -0.1))
    assert rising["margin_picked_mv"] == pytest.approx(falling["margin_picked_mv"], abs=0.2)
    # 0.1 UI from the middle the top lies 10 mV low, and 7 sigma of jitter reaches 0.14 UI further
    assert 10 < flat - rising["margin_picked_mv"] < 24
    assert rising["margin_picked_mv"] < rising["margin_fine_mv"]


def test_a_bit_below_the_offset_reads_closed():
    figures = eye_bench.eye_figures(trapezoid(0.04))
    assert figures["margin_picked_mv"] < 0
    assert figures["eye_open_ui"] == 0.0


def test_measured_noise_and_window_enter_the_eye():
    found = trapezoid(0.2)
    quiet = eye_bench.eye_figures(found)["margin_picked_mv"]
    found["noise"] = 0.5e-3
    assert eye_bench.eye_figures(found)["margin_picked_mv"] - quiet == pytest.approx(Q_1E12 * 0.5, abs=0.05)
    found["noise"], found["window"] = 1e-3, 0.4 * UI
    assert eye_bench.eye_figures(found)["margin_picked_mv"] == pytest.approx(quiet, abs=0.5)
    # 0.8 UI reaches the ramps from 0.4 UI after the crossing, and the jitter's tail further
    found["window"] = 0.8 * UI
    figures = eye_bench.eye_figures(found)
    averaged = dict(found, pulse=eye.windowed(found["pulse"], STEP, 0.8 * UI), window=0.0)
    assert figures["margin_picked_mv"] == pytest.approx(eye_bench.eye_figures(averaged)["margin_picked_mv"])
    assert quiet - figures["margin_picked_mv"] > 30
    assert figures["window_ps"] == pytest.approx(800)


@pytest.mark.parametrize("pulse", [np.zeros(4000), np.full(100, 0.2), np.full(4000, np.nan)])
def test_missing_or_garbled_pulse_fails(pulse):
    with pytest.raises(ValueError):
        eye_bench.eye_figures({"pulse": pulse, "step": STEP, "common_mode": 1.2, "noise": 1e-3, "window": 0.0})


@pytest.mark.parametrize("noise, window", [(0.0, 0.0), (-1e-3, 0.0), (1e-3, -1e-12), (1e-3, 2 * UI)])
def test_garbled_noise_or_window_fails(noise, window):
    found = trapezoid(0.2)
    found["noise"], found["window"] = noise, window
    with pytest.raises(ValueError):
        eye_bench.eye_figures(found)


def test_missing_noise_fails():
    found = trapezoid(0.2)
    del found["noise"]
    with pytest.raises(KeyError):
        eye_bench.eye_figures(found)
