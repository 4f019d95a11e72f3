import numpy as np
import pytest

from model import loop, ring


def exponential_table(base=250e6, per_code=1e-3, band_step=1.2):
    codes = np.arange(32)
    return np.array([base * band_step ** (band - 2) * np.exp(per_code * (codes - 16)) for band in range(4)])


# linear loop

def test_error_transfer_of_a_known_integrator():
    # 4 x 2 MHz / 8 per second, so |L| = 1 at 1e6 rad/s with no filter or latency
    frequency = 1e6 / (2 * np.pi)
    value = loop.error_transfer(frequency, 2e6, tau=0.0, latency=0.0, shift=3)
    assert value == pytest.approx(1 / (1 - 1j))
    assert abs(loop.error_transfer(frequency / 10, 2e6, 0.0, 0.0)) == pytest.approx(0.0995, abs=1e-3)


def test_unity_gain_and_phase_margin_of_a_known_integrator():
    unity, margin = loop.phase_margin(2e6, tau=0.0, latency=0.0)
    assert unity == pytest.approx(1e6 / (2 * np.pi), rel=2e-3)
    assert margin == pytest.approx(90, abs=0.5)
    _, slower = loop.phase_margin(2e6, tau=300e-9, latency=48e-9)
    assert slower < 80


def test_time_domain_fill_follows_the_error_transfer():
    table = exponential_table(per_code=1e-3)
    model = loop.Loop(table, 2, 16, tau=1e-9, latency=8e-9, shift=0, track_base=False)
    frequency = 1e6 / (2 * np.pi)
    predicted = 20 * abs(loop.error_transfer(frequency, model.hz_per_code(), 1e-9, 8e-9, shift=0))
    stimulus = loop.Stimulus(np.array([40.0]), frequency, np.zeros(1), spread_depth=0.0, offset_ppm=0.0)
    result = loop.simulate(model, stimulus, duration=40e-6, settle=20e-6)
    swing = (result["fill_max"][0] - result["fill_min"][0]) / 2
    assert swing == pytest.approx(predicted, abs=1.2)
    assert predicted == pytest.approx(14.1, abs=0.3)


# spread

def test_spread_phase_is_the_integral_of_the_triangle():
    rate, depth = 31.5e3, 5000e-6
    times = np.linspace(0, 3 / rate, 30001)
    numeric = np.concatenate([[0], np.cumsum(np.diff(times) * loop.down_spread(times[:-1] + np.diff(times) / 2,
                                                                               rate, depth))])
    assert loop.spread_phase(times, rate, depth) == pytest.approx(numeric, abs=1e-12)
    assert loop.spread_phase(1 / rate, rate, depth) == pytest.approx(-depth / (2 * rate))


def test_down_spread_runs_from_zero_to_its_depth():
    values = loop.down_spread(np.linspace(0, 1 / 30e3, 1001), 30e3, 5000e-6)
    assert values.max() == pytest.approx(0.0)
    assert values.min() == pytest.approx(-5000e-6)


# picker

@pytest.mark.parametrize("ahead, phase", [(-0.05, 0.55), (0.05, 0.45), (-0.25, 0.55), (0.25, 0.45)])
def test_picker_samples_two_fifths_after_the_transition_slot(ahead, phase):
    model = loop.Loop(exponential_table(), 2, 16, tau=300e-9)
    steps = 8
    history = np.full((steps, 1), ahead)
    rings = np.full((steps, 1), loop.BIT_RATE / 4)
    stimulus = loop.Stimulus(np.zeros(1), 10e3, np.zeros(1), spread_depth=0.0, offset_ppm=0.0)
    result = loop.picker_phases(model, stimulus, history, rings, np.zeros(1), np.zeros(1), loop.BIT_RATE, 0)
    assert result["phase_min"][0] == pytest.approx(phase)
    assert result["phase_max"][0] == pytest.approx(phase)


# tolerance search

def planted(limits):
    """A simulate that passes up to limits[spread rate] UIpp."""
    def simulate(model, stimulus, duration, settle):
        limit = limits[stimulus.spread_hz]
        bad = stimulus.jitter_uipp > limit
        return {"fill_min": np.where(bad, 0.0, 30.0), "fill_max": np.full(bad.size, 34.0),
                "phase_min": np.full(bad.size, 0.45), "phase_max": np.full(bad.size, 0.55)}
    return simulate


@pytest.mark.parametrize("limits", [{30e3: 37.0, 33e3: 50.0}, {30e3: 50.0, 33e3: 37.0}])
def test_tolerance_finds_the_planted_limit_at_the_worse_rate(monkeypatch, limits):
    monkeypatch.setattr(loop, "simulate", planted(limits))
    model = loop.Loop(exponential_table(), 2, 16, tau=300e-9)
    found = loop.tolerance(model, 10e3, refine=40)
    assert 36.0 <= found <= 37.0


def test_tolerance_is_zero_when_nothing_passes(monkeypatch):
    monkeypatch.setattr(loop, "simulate", planted({30e3: 0.0, 33e3: 0.0}))
    model = loop.Loop(exponential_table(), 2, 16, tau=300e-9)
    assert loop.tolerance(model, 10e3) == 0.0


def test_phase_outside_the_open_span_fails():
    model = loop.Loop(exponential_table(), 2, 16, tau=300e-9, span=(0.3, 0.7))
    inside = {"fill_min": np.array([20.0]), "fill_max": np.array([40.0]),
              "phase_min": np.array([0.4]), "phase_max": np.array([0.6])}
    assert loop.passes(model, inside).all()
    for key, value in (("phase_min", 0.25), ("phase_max", 0.75), ("fill_min", 7.0), ("fill_max", 56.0)):
        assert not loop.passes(model, {**inside, key: np.array([value])}).any()


def test_settled_fill_without_spread_stays_centred():
    table = exponential_table(per_code=0.014)
    model = loop.Loop(table, 2, 16, tau=300e-9)
    model_range = loop.simulate(model, loop.Stimulus(np.zeros(1), 10e3, np.zeros(1), spread_depth=0.0,
                                                     offset_ppm=0.0), 40e-6, 10e-6)
    assert model_range["fill_min"][0] >= 28 and model_range["fill_max"][0] <= 36


def test_offset_moves_the_fill_the_right_way():
    table = exponential_table(per_code=0.014)
    model = loop.Loop(table, 2, 16, tau=300e-9, track_base=False)
    fast = loop.simulate(model, loop.Stimulus(np.zeros(1), 10e3, np.zeros(1), spread_depth=0.0,
                                              offset_ppm=20000.0), 60e-6, 40e-6)
    slow = loop.simulate(model, loop.Stimulus(np.zeros(1), 10e3, np.zeros(1), spread_depth=0.0,
                                              offset_ppm=-20000.0), 60e-6, 40e-6)
    assert fast["fill_min"][0] > 36
    assert slow["fill_max"][0] < 28


# ring table and acquisition

def test_ring_model_passes_through_a_quadratic_in_log_frequency():
    def truth(band, code):
        return 150e6 * 1.2 ** band * np.exp(0.02 * code - 1e-4 * code ** 2)
    measured = {(band, code): truth(band, code) for band in range(4) for code in (0, 16, 31)}
    table = ring.ring_model(measured)
    assert table.shape == (4, 32)
    assert table[2, 7] == pytest.approx(truth(2, 7), rel=1e-9)


def test_ring_model_passes_through_every_measured_code():
    def truth(code):
        return 240e6 * np.exp(0.015 * code - 2e-4 * code ** 2 + 3e-6 * code ** 3)
    measured = {(2, code): truth(code) for code in (0, 11, 12, 16, 31)}
    measured.update({(band, 16): 2.4e8 * 1.2 ** (band - 2) for band in (0, 1, 3)})
    table = ring.ring_model(measured)
    for code in (0, 11, 12, 16, 31):
        assert table[2, code] == pytest.approx(truth(code), rel=1e-9)
    assert table[2, 14] == pytest.approx(truth(14), rel=2e-3)


def test_a_band_with_its_mid_code_alone_takes_the_shape_of_the_measured_band():
    def truth(code):
        return 240e6 * np.exp(0.015 * code - 2e-4 * code ** 2)
    measured = {(1, code): truth(code) for code in (0, 16, 31)}
    measured.update({(band, 16): truth(16) * 1.2 ** (band - 1) for band in (0, 2, 3)})
    table = ring.ring_model(measured)
    for band in range(4):
        assert table[band, 16] == pytest.approx(truth(16) * 1.2 ** (band - 1), rel=1e-9)
        assert table[band, 3] == pytest.approx(truth(3) * 1.2 ** (band - 1), rel=1e-9)


def test_bands_above_the_first_mid_over_the_target_follow_the_band_step():
    measured = {(0, 16): 200e6, **{(1, code): 240e6 * 1.01 ** (code - 16) for code in (0, 16, 31)}}
    measured[(2, 16)] = 300e6
    table = ring.ring_model(measured)
    assert table[2, 16] == pytest.approx(300e6)
    assert table[3, 16] == pytest.approx(300e6 * 1.5 ** 0.5)
    assert table[3, 0] / table[3, 16] == pytest.approx(1.01 ** -16)


@pytest.mark.parametrize("measured", [
    {(0, 16): 200e6, **{(1, code): 240e6 * 1.01 ** (code - 16) for code in (0, 16, 31)}},
    {(0, 16): 200e6, **{(1, code): 260e6 * 1.01 ** (code - 16) for code in (0, 16, 31)}, (3, 16): 400e6},
])
def test_an_unmeasured_band_below_the_target_or_under_a_measured_one_fails(measured):
    with pytest.raises(ValueError):
        ring.ring_model(measured)


def test_ring_model_needs_one_band_of_three_codes():
    with pytest.raises(ValueError):
        ring.ring_model({(band, code): 2e8 * 1.2 ** band for band in range(4) for code in (0, 31)})


@pytest.mark.parametrize("mids, band", [
    ([150e6, 200e6, 260e6, 320e6], 2),
    ([150e6, 240e6, 300e6, 360e6], 1),
    ([150e6, 200e6, 245e6, 300e6], 2),
    ([150e6, 200e6, 230e6, 245e6], 3),
    ([255e6, 300e6, 360e6, 420e6], 0),
])
def test_band_choice_of_known_mids(mids, band):
    assert ring.choose_band(mids) == band


def test_code_across_the_target_lies_on_its_other_side():
    table = exponential_table(base=250e6, per_code=0.014)
    below = int(np.flatnonzero(table[2] < 250e6)[-1])
    assert ring.across_target(table, 2, below) == below + 1
    assert ring.across_target(table, 2, below + 1) == below
    assert ring.across_target(exponential_table(base=100e6, per_code=0.014), 2, 31) == 31
    assert ring.across_target(exponential_table(base=400e6, per_code=0.014), 2, 0) == 0


@pytest.mark.parametrize("measured", [
    {(band, code): 2e8 for band in range(3) for code in (0, 16, 31)},
    {(band, code): 2e8 for band in range(4) for code in (0, 16.5, 31)},
    {(band, code): (-2e8 if band == 1 else 2e8) for band in range(4) for code in (0, 16, 31)},
    {(band, code): 2e8 for band in range(4) for code in (0, 16, 40)},
])
def test_ring_model_refuses_missing_or_garbled_points(measured):
    with pytest.raises(ValueError):
        ring.ring_model(measured)


def test_acquisition_keeps_the_band_below_when_it_lies_nearer():
    table = exponential_table(base=240e6, per_code=0.014, band_step=1.3)
    band, code = ring.acquire(table)
    assert band == 2
    assert abs(np.log(table[band, code] / 250e6)) <= np.log(1.0142) / 2 + 1e-9


def test_acquisition_keeps_the_first_band_above_when_it_lies_nearer():
    table = exponential_table(base=200e6, per_code=0.014, band_step=1.3)
    band, _ = ring.acquire(table)
    mids = table[:, 16]
    assert mids[band] > 250e6 and mids[band - 1] < 250e6
