import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import ring
from benches.measure import read_columns
from benches.spice import BenchError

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


def phase_waves(path, period, steps, start=0.5e-9, stop=24e-9, edge=60e-12, dt=5e-12):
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


def read_raw(path, columns=21):
    data = read_columns(path, columns)
    return ring.raw_edges(data[0], data[1:], VDD)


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


def fake_results(frequency, deck_ratio=1.0, frequency_ratio=1.0):
    calls = []

    def run(deck, jobs):
        calls.append((deck, [(band, code) for band, code, _ in jobs]))
        for band, code, guess in jobs:
            assert guess > 0
        scale = {"slice": deck_ratio, "frequency": frequency_ratio}.get(deck, 1.0)
        return [{"hz": frequency(band, code) * scale, "rises": [], "times": None, "columns": None, "deck": deck}
                for band, code, _ in jobs]

    return run, calls


def settings_in(calls, *decks):
    return [setting for deck, jobs in calls if deck in decks for setting in jobs]


# search on a synthetic ring without the simulator

@pytest.mark.parametrize("base, step, ratio", [
    (150e6, 1.25, 1.8), (110e6, 1.27, 1.7), (230e6, 1.25, 1.75), (185e6, 1.3, 1.9), (120e6, 1.2, 1.5),
])
def test_search_follows_acquisition_with_few_runs(base, step, ratio):
    frequency = synthetic_ring(base, step, ratio)
    run, calls = fake_results(frequency)
    found = ring.search(run)
    mids = {band: frequency(band, 16) for band in range(4)}
    assert found["band"] == nearer_in_ratio(mids)
    every = {code: frequency(found["band"], code) for code in range(32)}
    assert found["pick"] == min(every, key=lambda c: abs(every[c] - 250e6))
    assert {0, 31} <= set(found["codes"])
    assert calls[0] == ("frequency", [(band, 16) for band in range(4)])
    assert calls[-1] == ("slice", [(found["band"], 0), (found["band"], 31)])
    assert len(settings_in(calls, "frequency", "bench")) <= 4 + 2 + 2 + 2 + 1


def test_search_places_the_nearest_code_on_a_curved_band():
    # frequency rises by a step that grows along the code, as the converter gives it
    def frequency(band, code):
        return 170e6 * 1.27 ** band * math.exp(0.008 * code + 0.0004 * code * code)

    run, calls = fake_results(frequency)
    found = ring.search(run)
    every = {code: frequency(found["band"], code) for code in range(32)}
    assert found["pick"] == min(every, key=lambda c: abs(every[c] - 250e6))
    assert len(calls) == 5


def test_codes_around_the_target_run_with_the_retimer():
    run, calls = fake_results(synthetic_ring(150e6, 1.25, 1.8), frequency_ratio=1.001)
    found = ring.search(run)
    band, pick = found["band"], found["pick"]
    near = settings_in(calls, "bench")
    assert (band, pick) in near
    assert all(code not in (0, 16, 31) for _, code in near)
    assert found["picked"]["deck"] == "bench"
    assert found["codes"][0] == pytest.approx(1.001 * synthetic_ring(150e6, 1.25, 1.8)(band, 0))
    assert found["codes"][pick] == pytest.approx(synthetic_ring(150e6, 1.25, 1.8)(band, pick))


def test_a_nearest_code_from_the_frequency_deck_runs_again_with_the_retimer():
    # code 16 of band 1 sits 0.2 MHz above 250 MHz, so the search adds only code 15
    def frequency(band, code):
        return 250.2e6 * 1.25 ** (band - 1) * (1 + 0.02 * (code - 16))

    run, calls = fake_results(frequency, frequency_ratio=1.001)
    found = ring.search(run)
    assert (found["band"], found["pick"]) == (1, 16)
    assert settings_in(calls, "bench") == [(1, 15), (1, 16)]
    assert found["picked"]["deck"] == "bench"
    assert found["codes"][16] == pytest.approx(250.2e6)
    assert found["mids"][1] == pytest.approx(1.001 * 250.2e6)


def test_search_carries_the_slice_deck_figures():
    run, _ = fake_results(synthetic_ring(150e6, 1.25, 1.8), deck_ratio=0.99)
    found = ring.search(run)
    band = found["band"]
    assert found["slice"][0] == pytest.approx(0.99 * found["codes"][0])
    assert found["slice"][31] == pytest.approx(0.99 * synthetic_ring(150e6, 1.25, 1.8)(band, 31))


def test_codes_near_the_target_on_the_fit():
    codes = {0: 200e6, 16: 240e6, 31: 300e6}
    fit = np.polyfit([0, 16, 31], np.log([200e6, 240e6, 300e6]), 2)
    crossing = next(c for c in range(32) if np.polyval(fit, c) > math.log(250e6))
    assert ring.codes_near(codes) == [crossing - 1, crossing]
    assert ring.codes_near({**codes, crossing: 251e6}) == [crossing - 1]
    with pytest.raises(ValueError):
        ring.codes_near({0: 200e6, 31: 300e6})


# highest frequency any state of the logic allows, and the ring's own top

@pytest.mark.parametrize("pick, bound", [(0, 4), (10, 14), (27, 31), (29, 31), (31, 31)])
def test_bound_code_is_four_above_the_nearest_and_capped(pick, bound):
    assert ring.bound_code(pick) == bound


def test_bound_code_outside_the_range_fails():
    with pytest.raises(ValueError):
        ring.bound_code(32)
    with pytest.raises(ValueError):
        ring.bound_code(-1)


@pytest.mark.parametrize("base, step, ratio", [(150e6, 1.25, 1.8), (110e6, 1.27, 1.7), (120e6, 1.2, 1.5)])
def test_search_measures_the_bound_and_the_top(base, step, ratio):
    frequency = synthetic_ring(base, step, ratio)
    run, calls = fake_results(frequency)
    found = ring.search(run)
    band, pick = found["band"], found["pick"]
    assert found["bound"] == {"band": band, "code": min(pick + 4, 31), "hz": frequency(band, min(pick + 4, 31))}
    assert found["top"] == {"band": 3, "code": 31, "hz": frequency(3, 31)}
    settings = settings_in(calls, "frequency", "bench")
    assert len(settings) == len(set(settings))
    assert (3, 31) in settings_in(calls, "frequency")


def test_bound_and_top_reuse_codes_already_measured():
    # band 3 is kept and 250 MHz lies near code 29, so both settings were run in the search
    frequency = synthetic_ring(100e6, 1.2, 1.5)
    run, calls = fake_results(frequency)
    found = ring.search(run)
    assert found["band"] == 3 and found["pick"] >= 27
    assert found["bound"]["code"] == 31 and found["bound"]["hz"] == found["top"]["hz"] == frequency(3, 31)
    assert settings_in(calls, "frequency", "bench").count((3, 31)) == 1


def test_a_search_that_loses_the_bound_run_fails():
    frequency = synthetic_ring(150e6, 1.25, 1.8)
    run, _ = fake_results(frequency)

    def losing(deck, jobs):
        results = run(deck, jobs)
        return results[:-1] if any(code == 31 and band == 3 for band, code, _ in jobs) else results

    with pytest.raises(BenchError, match="bound and the top"):
        ring.search(losing)


def test_figures_print_the_bound_and_the_top():
    result = ring.figures(found_point(202e6, 298e6))
    assert result["bound_code"] == 14
    assert result["bound_high_mhz"] == pytest.approx(262.5)
    assert result["ring_top_mhz"] == pytest.approx(391.0)


@pytest.mark.parametrize("name", ["bound", "top"])
def test_a_missing_bound_or_top_fails(name):
    found = found_point(202e6, 298e6)
    del found[name]
    with pytest.raises(BenchError, match=name):
        ring.figures(found)
    found = found_point(202e6, 298e6)
    found[name]["hz"] = float("nan")
    with pytest.raises(BenchError, match=name):
        ring.figures(found)


def found_point(slice_low, slice_high):
    period = 4e-9
    rises = whole_periods(period)
    times = np.arange(0, 30e-9, 1e-12)
    columns = np.zeros((21, times.size))
    columns[20] = 1.5e-3
    codes = {0: 200e6, 10: 248e6, 11: 252e6, 16: 270e6, 31: 300e6}
    picked = {"rises": rises, "times": times, "columns": columns}
    return {"mids": {0: 180e6, 1: 220e6, 2: 270e6, 3: 330e6}, "band": 2, "codes": codes, "pick": 10,
            "picked": picked, "slice": None if slice_low is None else {0: slice_low, 31: slice_high},
            "bound": {"band": 2, "code": 14, "hz": 262.5e6}, "top": {"band": 3, "code": 31, "hz": 391e6}}


@pytest.mark.parametrize("slice_low, slice_high, low, high", [
    (202e6, 298e6, 202, 298), (198e6, 302e6, 200, 300),
])
def test_figures_judge_the_worse_deck_in_either_order(slice_low, slice_high, low, high):
    result = ring.figures(found_point(slice_low, slice_high))
    assert result["tune_low_mhz"] == pytest.approx(low)
    assert result["tune_high_mhz"] == pytest.approx(high)
    assert result["tune_low_bench_mhz"] == pytest.approx(200)
    assert result["tune_high_slice_mhz"] == pytest.approx(slice_high / 1e6)
    assert result["ring_current_ma"] == pytest.approx(1.5)
    assert result["phase_step_min_ps"] == pytest.approx(200, abs=0.5)


def test_a_mismatch_sample_runs_no_slice_deck():
    run, calls = fake_results(synthetic_ring(150e6, 1.25, 1.8))
    found = ring.search(run, whole_slice=False)
    assert all(deck != "slice" for deck, _ in calls)
    result = ring.figures(found_point(None, None))
    assert "tune_low_mhz" not in result and "tune_high_slice_mhz" not in result
    assert found["slice"] is None


# worst of the bench and the slice deck, in both orders

def test_tune_low_takes_the_higher_of_the_decks():
    assert ring.worst_low(220e6, 224e6) == 224e6
    assert ring.worst_low(224e6, 220e6) == 224e6


def test_tune_high_takes_the_lower_of_the_decks():
    assert ring.worst_high(276e6, 274e6) == 274e6
    assert ring.worst_high(274e6, 276e6) == 274e6


# edges, periods and steps with a known answer

def test_frequency_and_steps_of_even_phases(tmp_path):
    raw = read_raw(phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20))
    assert ring.ring_hz(raw) == pytest.approx(250e6, rel=1e-4)
    low, high = ring.last_steps([edges[ring.SETTLE_EDGES:] for edges in raw], 250e6)
    assert low == pytest.approx(200e-12, abs=0.5e-12)
    assert high == pytest.approx(200e-12, abs=0.5e-12)


def test_half_the_period_reads_twice_the_frequency(tmp_path):
    raw = read_raw(phase_waves(tmp_path / "ring0.txt", 2e-9, [100e-12] * 20, stop=12e-9))
    assert ring.ring_hz(raw) == pytest.approx(500e6, rel=1e-4)


def test_one_long_step_shows_as_the_largest(tmp_path):
    steps = [195e-12] * 20
    steps[7] = 295e-12
    steps[12] = 100e-12
    raw = read_raw(phase_waves(tmp_path / "ring0.txt", sum(steps), steps))
    rises = [edges[ring.SETTLE_EDGES:] for edges in raw]
    low, high = ring.last_steps(rises, ring.ring_hz(raw))
    assert low == pytest.approx(100e-12, abs=0.5e-12)
    assert high == pytest.approx(295e-12, abs=0.5e-12)


def test_the_first_short_periods_after_release_are_dropped(tmp_path):
    periods = [4.543e-9, 4.559e-9, 4.698e-9, 4.706e-9, 4.706e-9]
    raw = read_raw(drifting_waves(tmp_path / "ring0.txt", periods, 0.2353e-9))
    assert ring.unsettled(raw) is None
    assert ring.ring_hz(raw) == pytest.approx(1 / 4.706e-9, rel=1e-4)


def test_two_equal_short_periods_are_not_read_as_settled(tmp_path):
    raw = read_raw(drifting_waves(tmp_path / "ring0.txt", [4.50e-9, 4.51e-9, 4.51e-9, 4.60e-9], 0.23e-9))
    assert "successive periods" in ring.unsettled(raw)
    with pytest.raises(BenchError):
        ring.ring_hz(raw)


@pytest.mark.parametrize("later", [1.0025, 0.9975])
def test_successive_periods_apart_by_a_quarter_percent_fail_either_way(tmp_path, later):
    periods = [4e-9, 4e-9, 4e-9, 4e-9 * later]
    raw = read_raw(drifting_waves(tmp_path / "ring0.txt", periods, 0.2e-9))
    assert ring.unsettled(raw) is not None


def test_successive_periods_within_a_tenth_percent_pass(tmp_path):
    raw = read_raw(drifting_waves(tmp_path / "ring0.txt", [4e-9, 4e-9, 4e-9, 4.004e-9], 0.2e-9))
    assert ring.unsettled(raw) is None


def test_a_slow_ring_with_one_settled_edge_fails(tmp_path):
    raw = read_raw(phase_waves(tmp_path / "ring0.txt", 8e-9, [400e-12] * 20, stop=26e-9))
    assert "no settled period" in ring.unsettled(raw)
    with pytest.raises(BenchError):
        ring.ring_hz(raw)


def test_phases_that_disagree_on_the_period_fail():
    raw = [np.array([0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9, 16.5e-9])] * 19
    raw.append(np.array([0.6e-9, 4.6e-9, 8.6e-9, 12.6e-9, 16.7e-9]))
    assert "spread" in ring.unsettled(raw)


# stops

def test_first_stop_waits_for_the_missing_edges():
    period = 4e-9
    raw = [np.array([0.5e-9 + k * 0.2e-9 + n * period for n in range(2)]) for k in range(20)]
    now = raw[19][-1] + 0.1e-9
    stop = ring.next_stop(raw, now, 3e-9)
    # ph0 needs three more edges and ph19 two
    assert stop == pytest.approx(raw[0][-1] + 3 * period + ring.STOP_MARGIN * period)


def test_stop_before_any_edge_uses_the_guess():
    raw = [np.array([])] * 20
    wanted = ring.SETTLE_EDGES + 3
    assert ring.next_stop(raw, 1e-9, 3e-9) == pytest.approx(1e-9 + wanted * 3e-9 + ring.STOP_MARGIN * 3e-9)


def test_a_record_with_every_edge_but_no_agreement_waits_one_period():
    period = 4e-9
    raw = [np.array([0.5e-9 + k * 0.2e-9 + n * period for n in range(6)]) for k in range(20)]
    now = raw[19][-1] + 0.1e-9
    stop = ring.next_stop(raw, now, 3e-9)
    assert stop == pytest.approx(raw[19][-1] + period + ring.STOP_MARGIN * period)
    assert stop > now


def test_record_that_ends_before_its_stop_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20, stop=20e-9)
    assert ring.read_record(path, 21, 19e-9).shape[0] == 21
    with pytest.raises(BenchError):
        ring.read_record(path, 21, 21e-9)


# ring current

def whole_periods(period=4e-9, count=6, start=0.5e-9):
    return [np.array([start + k * period / 20 + n * period for n in range(count)]) for k in range(20)]


def test_current_of_spikes_averages_over_whole_periods():
    period = 4e-9
    rises = whole_periods(period)
    times = np.arange(0, 30e-9, 1e-12)
    # a 2 mA spike 0.4 ns long at every ph0 edge averages to 0.2 mA
    phase = np.mod(times - rises[0][0] - 0.1e-9, period)
    current = np.where(phase < 0.4e-9, 2e-3, 0.0)
    assert ring.ring_current(times, current, rises) == pytest.approx(0.2e-3, rel=2e-3)


def test_current_is_taken_from_the_last_two_periods():
    rises = whole_periods()
    times = np.arange(0, 30e-9, 1e-12)
    current = np.where(times > rises[0][-3], 1.5e-3, 3e-3)
    assert ring.ring_current(times, current, rises) == pytest.approx(1.5e-3, rel=1e-3)


def test_current_drawn_the_wrong_way_fails():
    rises = whole_periods()
    times = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(BenchError):
        ring.ring_current(times, np.full(times.size, -1e-3), rises)


def test_current_needs_two_settled_periods():
    rises = whole_periods(count=2)
    times = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(BenchError):
        ring.ring_current(times, np.full(times.size, 1e-3), rises)


# parallel sessions without the simulator

class FakeSession:
    alive = []
    opened = []

    def __init__(self, folder, title, body, waves, vdd):
        self.title = title
        FakeSession.alive.append(self)
        FakeSession.opened.append(title)

    def settle(self, alters, guess, label):
        assert len(FakeSession.alive) <= 2
        return {"hz": 1 / guess, "label": label, "alters": alters, "title": self.title}

    def close(self):
        FakeSession.alive.remove(self)


def test_runner_keeps_the_order_and_closes_one_deck_before_the_next(monkeypatch, tmp_path):
    monkeypatch.setattr(ring, "Session", FakeSession)
    FakeSession.alive, FakeSession.opened = [], []
    decks = {"bench": (["bench body"], ["v(ph0)"]), "slice": (["slice body"], ["v(xslice.ph0)"])}
    run = ring.Runner({"dir": tmp_path, "vdd": VDD}, decks, ring.setting_alters, jobs=2)
    jobs = [(band, 16, (band + 1) * 1e-9) for band in range(4)]
    results = run("bench", jobs)
    assert [result["hz"] for result in results] == pytest.approx([1e9, 0.5e9, 1e9 / 3, 0.25e9])
    assert results[2]["alters"] == ring.setting_alters(VDD, 2, 16)
    whole = run("slice", [(1, 0, 5e-9)])
    assert whole[0]["title"].endswith("slice deck")
    assert len(FakeSession.alive) == 1
    run.close()
    assert FakeSession.alive == []
    assert FakeSession.opened.count("ring bench, bench deck") == 2


# the stop and resume loop against a stand-in for ngspice

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = Path(__file__).resolve().parent / "fake_ngspice.py"
    (folder / "ngspice").write_text(f"#!/bin/sh\nexec {sys.executable} {script}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    def session(kind):
        monkeypatch.setenv("FAKE_RING", kind)
        return ring.Session(tmp_path / kind, "fake", ["* body"], ring.BENCH_WAVES, VDD)

    return session


def test_session_stops_once_two_periods_agree(fake_ngspice):
    session = fake_ngspice("settles")
    try:
        result = session.settle(ring.setting_alters(VDD, 1, 16), 3e-9, "band 1, code 16")
    finally:
        session.close()
    assert result["hz"] == pytest.approx(250e6, rel=1e-4)
    # ph0 needs five edges, the first 0.5 ns after release
    assert result["times"][-1] < ring.RELEASE_S + 0.3e-9 + 5.5 * 4e-9
    assert all(len(edges) >= 2 for edges in result["rises"])


def test_session_fails_a_ring_that_never_settles(fake_ngspice):
    session = fake_ngspice("drifts")
    try:
        with pytest.raises(BenchError, match="after 14 periods"):
            session.settle(ring.setting_alters(VDD, 1, 16), 3e-9, "band 1, code 16")
    finally:
        session.close()


def test_session_fails_a_ring_that_does_not_run(fake_ngspice):
    session = fake_ngspice("dead")
    try:
        with pytest.raises(BenchError, match="does not run"):
            session.settle(ring.setting_alters(VDD, 1, 16), 3e-9, "band 1, code 16")
    finally:
        session.close()


def test_session_fails_on_a_warning(fake_ngspice):
    session = fake_ngspice("warns")
    try:
        with pytest.raises(BenchError, match="Warning"):
            session.settle(ring.setting_alters(VDD, 1, 16), 3e-9, "band 1, code 16")
    finally:
        session.close()


# broken simulator output

def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_raw(tmp_path / "ring0.txt")


def test_garbled_wrdata_file_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_raw(path)


def test_wrdata_file_with_a_missing_column_fails(tmp_path):
    path = phase_waves(tmp_path / "ring0.txt", 4e-9, [200e-12] * 20)
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :-1])
    with pytest.raises(ValueError):
        ring.read_record(path, 22, 1e-9)


# decks

def test_bench_deck_holds_the_lane_loads_and_one_thread():
    body = "\n".join(ring.bench_body({"vdd": VDD}, [".include h", ".include n"]))
    assert "set num_threads=1" in body
    assert "vring vdd vddring 0" in body and " vddring 0 ring" in body
    assert body.count(" sampler") == 20 and "xretimer" in body
    assert "rband1 band1s band1 1000" in body and "rd4 d4s d4 1000" in body
    assert "rrst rsts rst 1000" in body


def test_frequency_deck_is_the_bench_deck_without_the_retimer():
    include = [".include h", ".include n"]
    bench = ring.bench_body({"vdd": VDD}, include)
    lighter = ring.frequency_body({"vdd": VDD}, include)
    assert [line for line in bench if not line.startswith("xretimer")] == lighter
    instances = [line for line in bench if line.startswith("x")]
    # the retimer last, so the other blocks draw the same devices under mismatch
    assert instances[-1].startswith("xretimer")


def test_slice_deck_holds_the_pads_at_the_common_mode():
    body = "\n".join(ring.slice_body({"vdd": VDD}, [".include h", ".include n"]))
    assert "rx_slice" in body and "set num_threads=1" in body
    assert "vpadp padps 0 1.2" in body and "rpadp padps padp 50" in body
    assert "rpadn padns padn 50" in body
    assert f"{ring.RELEASE_S:.6g} 1.8" in body and "rrst rsts rst 1000" in body


def test_setting_alters_each_control():
    lines = ring.setting_alters(VDD, 2, 5)
    assert "alter vband1 dc = 1.8" in lines and "alter vband0 dc = 0.0" in lines
    assert "alter vd0 dc = 1.8" in lines and "alter vd2 dc = 1.8" in lines and "alter vd1 dc = 0.0" in lines


def test_code_or_band_outside_the_range_fails():
    with pytest.raises(BenchError):
        ring.code_bits(32)
    with pytest.raises(BenchError):
        ring.setting_bits(4, 0)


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
    raw = read_raw(phase_waves(tmp_path / "ring0.txt", 4e-9, steps))
    rises = [edges[ring.SETTLE_EDGES:] for edges in raw]
    assert ring_phases.step_error(rises, 250e6) == pytest.approx(error, abs=0.5e-12)
