import math

import numpy as np
import pytest

from benches import ring
from benches.lane import BenchError

VDD = 1.8


def synthetic_ring(base, band_ratio, code_ratio):
    """Frequency that rises linearly with code, bands a fixed ratio apart."""
    def frequency(band, code):
        return base * band_ratio ** band * (1 + (code_ratio - 1) * code / 31)
    return frequency


def nearer_in_ratio(mids):
    above = [b for b in sorted(mids) if mids[b] > 250e6]
    if not above:
        return max(mids)
    band = above[0]
    if band == 0:
        return 0
    below = abs(math.log(mids[band - 1] / 250e6))
    return band - 1 if below < abs(math.log(mids[band] / 250e6)) else band


def phase_waves(path, period, steps, start=0.5e-9, stop=20e-9, edge=60e-12, dt=5e-12):
    """wrdata file of 20 square phases, phase k rising at start + sum(steps[:k]) + n x period."""
    times = np.arange(0, stop, dt)
    offsets = np.concatenate([[0], np.cumsum(steps[:-1])])
    columns = [times]
    for offset in offsets:
        phase = np.mod(times - start - offset, period)
        rise = np.clip(phase / edge, 0, 1)
        fall = np.clip((phase - period / 2) / edge, 0, 1)
        wave = VDD * (rise - fall)
        wave[times < start + offset] = 0.0
        columns.append(wave)
    np.savetxt(path, np.column_stack(columns))
    return path


# band choice

@pytest.mark.parametrize("mids, band", [
    ({0: 180e6, 1: 230e6, 2: 290e6, 3: 360e6}, 1),
    ({0: 150e6, 1: 200e6, 2: 255e6, 3: 320e6}, 2),
    ({0: 190e6, 1: 240e6, 2: 262e6, 3: 330e6}, 1),
    ({0: 190e6, 1: 238e6, 2: 262e6, 3: 330e6}, 2),
    ({0: 260e6, 1: 320e6, 2: 400e6, 3: 480e6}, 0),
    ({0: 100e6, 1: 125e6, 2: 150e6, 3: 180e6}, 3),
])
def test_band_choice_keeps_the_mid_code_nearer_in_ratio(mids, band):
    assert ring.choose_band(mids) == band
    assert ring.choose_band(mids) == nearer_in_ratio(mids)


@pytest.mark.parametrize("base", np.linspace(90e6, 260e6, 35))
@pytest.mark.parametrize("step", [1.2, 1.27, 1.35])
def test_band_choice_on_synthetic_rings(base, step):
    frequency = synthetic_ring(base, step, 1.8)
    mids = {band: frequency(band, 16) for band in range(4)}
    assert ring.choose_band(mids) == nearer_in_ratio(mids)


def test_band_choice_needs_every_band_from_zero():
    with pytest.raises(ValueError):
        ring.choose_band({1: 200e6, 2: 260e6})
    with pytest.raises(ValueError):
        ring.choose_band({})


# worst steps, unequal values in both orders

def test_band_step_worst_in_either_order():
    rising = {0: 100e6, 1: 120e6, 2: 150e6, 3: 180e6}
    falling = {0: 100e6, 1: 125e6, 2: 150e6, 3: 180e6}
    assert ring.band_steps(rising) == pytest.approx((1.2, 1.25))
    assert ring.band_steps(falling) == pytest.approx((1.2, 1.25))


def test_code_steps_worst_in_either_order():
    first_big = {0: 200e6, 1: 204e6, 2: 206.04e6}
    last_big = {0: 200e6, 1: 202e6, 2: 206.04e6}
    assert ring.code_steps(first_big) == pytest.approx((1.0, 2.0))
    assert ring.code_steps(last_big) == pytest.approx((1.0, 2.0))


def test_code_steps_average_over_a_gap():
    codes = {0: 200e6, 4: 200e6 * 1.02 ** 4, 5: 200e6 * 1.02 ** 4 * 1.01}
    assert ring.code_steps(codes) == pytest.approx((1.0, 2.0))


def test_nearest_code_and_its_bracket():
    codes = {10: 240e6, 11: 246e6, 12: 252e6, 31: 300e6}
    assert ring.nearest_code(codes) == (12, True)
    assert ring.nearest_code({10: 240e6, 12: 252e6}) == (12, False)
    assert ring.nearest_code({31: 240e6}) == (31, True)


def test_slope_from_both_neighbours():
    codes = {9: 240e6, 10: 244e6, 11: 250e6}
    assert ring.slope_at(codes, 10) == pytest.approx(5e6)
    with pytest.raises(ValueError):
        ring.slope_at({10: 244e6}, 10)


# search on a synthetic ring without the simulator

@pytest.mark.parametrize("base, step, ratio", [
    (150e6, 1.25, 1.8), (110e6, 1.27, 1.7), (230e6, 1.25, 1.75), (185e6, 1.3, 1.9),
])
def test_measure_band_follows_acquisition(base, step, ratio):
    frequency = synthetic_ring(base, step, ratio)
    runs = []

    def fake(settings, periods):
        runs.append(list(settings))
        assert len(periods) == len(settings)
        for (b, c), period in zip(settings, periods):
            assert period >= 1 / frequency(b, c)
        return [{"hz": frequency(b, c), "rises": []} for b, c in settings]

    found = ring.measure_band(fake)
    mids = {band: frequency(band, 16) for band in range(4)}
    assert found["band"] == nearer_in_ratio(mids)
    every = {code: frequency(found["band"], code) for code in range(32)}
    assert found["pick"] == min(every, key=lambda c: abs(every[c] - 250e6))
    assert {0, 31} <= set(found["codes"])
    assert len(runs) <= 4 + 3


# edges and steps with a known answer

def test_frequency_and_steps_of_even_phases(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20)
    rises = ring.read_phases(path, VDD)
    assert ring.ring_hz(rises) == pytest.approx(250e6, rel=1e-4)
    low, high = ring.phase_steps(rises, 4e-9)
    assert low == pytest.approx(200e-12, abs=0.5e-12)
    assert high == pytest.approx(200e-12, abs=0.5e-12)


def test_one_long_step_shows_as_the_largest(tmp_path):
    steps = [195e-12] * 20
    steps[7] = 295e-12
    steps[12] = 100e-12
    path = phase_waves(tmp_path / "ring0.txt", sum(steps), steps)
    rises = ring.read_phases(path, VDD)
    assert ring.ring_hz(rises) == pytest.approx(1 / sum(steps), rel=1e-4)
    low, high = ring.phase_steps(rises, sum(steps))
    assert low == pytest.approx(100e-12, abs=0.5e-12)
    assert high == pytest.approx(295e-12, abs=0.5e-12)


def test_a_slow_ring_with_one_settled_edge_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 8e-9, [400e-12] * 20, stop=26e-9)
    with pytest.raises(BenchError):
        ring.ring_hz(ring.read_phases(path, VDD))


def drifting_waves(path, periods, step, start=0.5e-9, edge=60e-12, dt=5e-12):
    """wrdata file of 20 phases whose ring periods after release are the given list."""
    rises = start + np.concatenate([[0], np.cumsum(periods)])
    times = np.arange(0, rises[-1] + periods[-1], dt)
    columns = [times]
    for k in range(20):
        wave = np.zeros_like(times)
        for rise, period in zip(rises + k * step, list(periods) + [periods[-1]]):
            up = np.clip((times - rise) / edge, 0, 1)
            down = np.clip((times - rise - period / 2) / edge, 0, 1)
            wave += VDD * (up - down)
        columns.append(wave)
    np.savetxt(path, np.column_stack(columns))
    return path


def test_the_first_short_periods_after_release_are_dropped(tmp_path):
    periods = [4.543e-9, 4.659e-9, 4.698e-9, 4.706e-9, 4.706e-9]
    rises = ring.read_phases(drifting_waves(tmp_path / "ring0.txt", periods, 0.2353e-9), VDD)
    assert ring.ring_hz(rises) == pytest.approx(1 / 4.706e-9, rel=2e-3)
    assert all(len(edges) == len(periods) + 1 - ring.SETTLE_EDGES for edges in rises)


def test_three_edges_are_too_few_to_settle(tmp_path):
    path = drifting_waves(tmp_path / "ring0.txt", [4e-9, 4e-9], 0.2e-9)
    with pytest.raises(BenchError):
        ring.ring_hz(ring.read_phases(path, VDD))


def test_run_keeps_two_edges_after_the_dropped_ones():
    period = 4e-9
    latest_first_edge = ring.RELEASE_S + ring.START_S + period
    last_kept = latest_first_edge + (ring.SETTLE_EDGES + 1) * period
    assert ring.stop_time(period) > last_kept
    assert ring.stop_time(period) < last_kept + 0.5 * period


def test_phases_that_disagree_on_the_period_fail():
    rises = [np.array([3e-9, 7e-9])] * 19 + [np.array([3e-9, 7.1e-9])]
    with pytest.raises(BenchError):
        ring.ring_hz(rises)


# broken simulator output

def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ring.read_phases(tmp_path / "ring0.txt", VDD)


def test_garbled_wrdata_file_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ring.read_phases(path, VDD)


def test_wrdata_file_with_a_missing_column_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20)
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :-1])
    with pytest.raises(ValueError):
        ring.read_phases(path, VDD)


# deck

def test_deck_holds_each_setting_and_one_thread():
    where = {"vdd": VDD}
    body = ring.settings_deck(where, [".include h", ".include n"], [(0, 16), (3, 5)], [9e-9, 5e-9])
    text = "\n".join(body)
    assert "set num_threads=1" in text
    assert text.count("tran ") == 2
    assert "alter vband1 dc = 1.8" in text and "alter vd2 dc = 1.8" in text
    assert "alter vd1 dc = 0" in text
    assert "rrst rsts rst 1000" in text


def test_code_outside_the_dac_fails():
    with pytest.raises(BenchError):
        ring.code_bits(32)


# ring alone, tuned to 250 MHz

def test_tuning_point_interpolates_in_either_order():
    from benches import ring_phases
    volts = [0.14, 0.19, 0.24, 0.29, 0.34]
    hz = [200e6, 225e6, 240e6, 260e6, 280e6]
    assert ring_phases.tuning_point(volts, hz) == pytest.approx(0.265)
    assert ring_phases.tuning_point(volts[::-1], hz[::-1]) == pytest.approx(0.265)


def test_tuning_point_refuses_a_flat_or_short_sweep():
    from benches import ring_phases
    with pytest.raises(BenchError):
        ring_phases.tuning_point([0.1, 0.2, 0.3], [200e6, 200e6, 230e6])
    with pytest.raises(BenchError):
        ring_phases.tuning_point([0.1, 0.2, 0.3], [200e6, 220e6, 240e6])


@pytest.mark.parametrize("long, short, error", [(230e-12, 190e-12, 30e-12), (210e-12, 165e-12, 35e-12)])
def test_step_error_is_the_worst_side(tmp_path, long, short, error):
    from benches import ring_phases
    steps = [200e-12] * 20
    steps[3] = long
    steps[11] = short
    steps[0] += 4e-9 - sum(steps)
    rises = ring.read_phases(phase_waves(tmp_path / "ring0.txt", 4e-9, steps), VDD)
    assert ring_phases.step_error(rises, 250e6) == pytest.approx(error, abs=0.5e-12)
