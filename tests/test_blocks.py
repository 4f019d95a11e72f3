import re

import numpy as np
import pytest

from benches import blocks
from benches.lane import BenchError

VDD = 1.8


@pytest.fixture
def where(tmp_path):
    return {"vdd": VDD, "dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "name": "tt",
            "temp": 27.0}


def fake_ngspice(monkeypatch, write):
    """Replace ngspice by write(folder, body), which leaves the files a run would."""
    def run(folder, title, body):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder, body)
        return folder
    monkeypatch.setattr(blocks, "run_ngspice", run)


def save(path, columns):
    np.savetxt(path, np.column_stack(columns))


# ring points

def edge_train(periods, phases=20, start=0.8e-9):
    cycles = start + np.concatenate([[0], np.cumsum(periods)])
    return [cycles + k * periods[-1] / phases for k in range(phases)]


class FakeSession(blocks.RingSession):
    """A session whose ring rises as edges_at(band, code, time) gives, without ngspice."""

    def __init__(self, edges_at):
        self.edges_at = edges_at
        self.vdd = VDD
        self.points = 0
        self.count = 0
        self.stops = []
        self.instants = {}

    def batch(self, commands):
        for command in commands:
            if command.startswith("alter v"):
                node, level = re.match(r"alter v(\S+) dc = (\S+)", command).groups()
                self.levels[node] = float(level) > VDD / 2
            elif command.startswith("stop when"):
                self.stops.append(float(command.split()[-1]) * 1e-9)
            elif command.startswith("destroy"):
                self.levels = {}

    def edges(self):
        band = self.levels["band0"] + 2 * self.levels["band1"]
        code = sum(self.levels[f"d{k}"] << k for k in range(5))
        reached = min(self.stops[-1], blocks.RING_LIMIT_S)
        return reached, [edges[edges <= reached] for edges in self.edges_at(band, code, reached)]

    def point(self, band, code):
        self.levels = {}
        return super().point(band, code)


def settling_ring(hz, decay=0.5, first=0.05):
    """Ring whose period starts `first` short of 1 / hz and closes the gap by `decay` a cycle."""
    def edges_at(band, code, reached):
        period = 1 / hz
        periods = period * (1 - first * decay ** np.arange(int(reached / period) + 2))
        return edge_train(periods)
    return edges_at


@pytest.mark.parametrize("hz", [150e6, 250e6, 400e6])
def test_a_point_runs_until_the_ring_has_settled(hz):
    session = FakeSession(settling_ring(hz))
    assert session.point(2, 11) == pytest.approx(hz, rel=2e-3)
    # a factor of 1.002 a cycle is reached after seven cycles, and the checks stop soon after
    assert session.stops[-1] < blocks.RELEASE_S + 9 / hz + 2 * blocks.RING_CHECK_S


def test_a_settled_point_keeps_its_phase_edges():
    def edges_at(band, code, reached):
        rises = settling_ring(250e6)(band, code, reached)
        rises[9] = rises[9] + 15e-12
        return rises
    session = FakeSession(edges_at)
    session.point(2, 11)
    instants, period = session.instants[(2, 11)]
    steps = np.diff(np.append(instants, period))
    assert period == pytest.approx(4e-9, rel=2e-3)
    assert steps[8] == pytest.approx(period / 20 + 15e-12, rel=1e-6)
    assert steps[9] == pytest.approx(period / 20 - 15e-12, rel=1e-6)
    assert list(session.instants) == [(2, 11)]


def test_a_ring_that_never_settles_fails_the_point():
    def edges_at(band, code, reached):
        periods = 4e-9 * (1 + 0.01 * (-1) ** np.arange(int(reached / 4e-9) + 2))
        return edge_train(periods)
    with pytest.raises(BenchError, match="not settled"):
        FakeSession(edges_at).point(1, 31)


def test_a_dead_phase_fails_the_point():
    def edges_at(band, code, reached):
        rises = settling_ring(250e6)(band, code, reached)
        rises[7] = np.array([])
        return rises
    with pytest.raises(BenchError, match="rises only 0 times"):
        FakeSession(edges_at).point(0, 16)


def test_a_swapped_edge_fails_the_point():
    def edges_at(band, code, reached):
        rises = settling_ring(250e6)(band, code, reached)
        if rises[3].size > 4:
            rises[3][[1, 2]] = rises[3][[2, 1]]
        return rises
    with pytest.raises(ValueError):
        FakeSession(edges_at).point(0, 16)


def test_points_follow_the_band_and_code_set():
    def edges_at(band, code, reached):
        return settling_ring(200e6 * 1.2 ** band * 1.01 ** (code - 16))(band, code, reached)
    session = FakeSession(edges_at)
    assert session.point(3, 31) == pytest.approx(200e6 * 1.2 ** 3 * 1.01 ** 15, rel=2e-3)
    assert session.point(0, 0) == pytest.approx(200e6 * 1.01 ** -16, rel=2e-3)


def ring_truth(band, code):
    return 190e6 * 1.25 ** band * np.exp(0.014 * code - 1.5e-4 * (code - 16) ** 2)


@pytest.mark.parametrize("scale", [1.0, 0.8, 1.3])
def test_table_points_are_the_mids_and_the_picked_band_around_the_target(scale):
    measured = []

    def measure(band, code):
        measured.append((band, code))
        return scale * ring_truth(band, code)
    found = blocks.ring_table_points(measure)
    table = blocks.ring_model(found)
    band, code = blocks.acquire(table)
    truth = np.array([[scale * ring_truth(b, c) for c in range(32)] for b in range(4)])
    assert (band, code) == blocks.acquire(truth)
    first_above = min([b for b in range(4) if truth[b, 16] > 250e6] + [3])
    assert {b for b, c in found if c == 16} == set(range(first_above + 1))
    end = 0 if code < 16 else 31
    assert {(band, end), (band, code), (band, blocks.across_target(truth, band, code))} <= set(found)
    assert len(measured) == len(set(measured)) <= 7
    low, high = sorted((end, code))
    assert table[band, low:high + 1] == pytest.approx(truth[band, low:high + 1], rel=5e-3)


def test_table_points_follow_another_pick():
    def measure(band, code):
        return ring_truth(band, code)

    def pick_one_band_up(table):
        band, _ = blocks.acquire(table)
        return band + 1, 4
    found = blocks.ring_table_points(measure, pick_one_band_up)
    band = blocks.choose_band([ring_truth(b, 16) for b in range(2)]) + 1
    assert {(band, 16), (band, 0), (band, 4)} <= set(found)
    assert (band, 3) in found or (band, 5) in found


def test_a_pick_that_keeps_moving_fails():
    moves = iter(range(0, 32, 3))
    with pytest.raises(BenchError):
        blocks.ring_table_points(lambda band, code: ring_truth(band, code), lambda table: (2, next(moves)))


# dac and filter

def filter_step(tau, step_v, ragged=False):
    def write(folder, body):
        times = np.arange(0, blocks.DAC_STOP_S, 2e-9)
        rise = (blocks.DAC_TO - blocks.DAC_FROM) * step_v
        after = np.clip(times - blocks.DAC_STEP_AT, 0, None)
        vctrl = 0.6 + rise * (1 - np.exp(-after / tau))
        if ragged:
            (folder / "filter.txt").write_text("0 0.6\n1e-9 0.6 0.7\n")
        else:
            save(folder / "filter.txt", [times, vctrl])
    return write


@pytest.mark.parametrize("tau, step_v", [(300e-9, 12e-3), (150e-9, -0.5e-3), (250e-9, 5e-3)])
def test_filter_constant_and_dac_step_of_a_known_step(monkeypatch, where, tau, step_v):
    fake_ngspice(monkeypatch, filter_step(tau, step_v))
    if step_v < 0:
        with pytest.raises(BenchError):
            blocks.dac_filter(where, [], where["dir"] / "filter")
        return
    found = blocks.dac_filter(where, [], where["dir"] / "filter")
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["dac_step_v"] == pytest.approx(step_v, rel=1e-3)


def test_unsettled_filter_fails(monkeypatch, where):
    fake_ngspice(monkeypatch, filter_step(2e-6, 12e-3))
    with pytest.raises(BenchError):
        blocks.dac_filter(where, [], where["dir"] / "filter")


def test_ragged_filter_output_fails(monkeypatch, where):
    fake_ngspice(monkeypatch, filter_step(300e-9, 12e-3, ragged=True))
    with pytest.raises(ValueError):
        blocks.dac_filter(where, [], where["dir"] / "filter")


# pulse

def pulse_wave(moving=False):
    def write(folder, body):
        times = np.arange(0, blocks.PULSE_BITS * blocks.UI, 5e-12)
        launch = blocks.PULSE_BIT * blocks.UI
        arrival = launch + 14e-9
        difference = np.where((times >= arrival) & (times < arrival + 1e-9), 0.3, -0.3)
        if moving:
            difference = difference + 0.01 * (times < 5e-9) * times / 5e-9
        save(folder / "pulse.txt", [times, difference, np.full_like(times, 2.4)])
    return write


def test_pulse_is_half_the_step_from_the_zero_level(monkeypatch, where, tmp_path):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "channel.spice")
    (tmp_path / "channel.spice").write_text("")
    fake_ngspice(monkeypatch, pulse_wave())
    found = blocks.pulse_response(where, [], where["dir"] / "pulse")
    assert found["pulse"].max() == pytest.approx(0.3)
    assert np.argmax(found["pulse"]) * found["step"] == pytest.approx(14e-9, abs=found["step"])
    assert found["common_mode"] == pytest.approx(1.2)


def test_pulse_with_a_moving_baseline_fails(monkeypatch, where, tmp_path):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "channel.spice")
    (tmp_path / "channel.spice").write_text("")
    fake_ngspice(monkeypatch, pulse_wave(moving=True))
    with pytest.raises(BenchError):
        blocks.pulse_response(where, [], where["dir"] / "pulse")


def test_missing_channel_fails(monkeypatch, where, tmp_path):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "absent.spice")
    with pytest.raises(BenchError):
        blocks.pulse_response(where, [], where["dir"] / "pulse")


# aperture

def decisions(instant, shuffled=False):
    """A sampler round whose ramps read one when they cross before `instant` after the source clock."""
    def fake(where, include, offsets, common_mode, folder):
        ones = np.asarray(offsets) < instant
        if shuffled:
            ones = ones[::-1]
        return blocks.APERTURE_CLOCK_S + 40e-12, ones
    return fake


@pytest.mark.parametrize("instant", [60e-12, 95e-12])
def test_aperture_of_a_known_decision_instant(monkeypatch, where, instant):
    monkeypatch.setattr(blocks, "aperture_round", decisions(instant))
    found = blocks.aperture(where, [], 1.2, where["dir"])
    assert found == pytest.approx(instant - 40e-12, abs=1.5e-12)


def test_aperture_with_decisions_out_of_order_fails(monkeypatch, where):
    monkeypatch.setattr(blocks, "aperture_round", decisions(60e-12, shuffled=True))
    with pytest.raises(BenchError):
        blocks.aperture(where, [], 1.2, where["dir"])


def test_aperture_outside_the_coarse_range_fails(monkeypatch, where):
    monkeypatch.setattr(blocks, "aperture_round", decisions(500e-12))
    with pytest.raises(BenchError):
        blocks.aperture(where, [], 1.2, where["dir"])


# noise

def noise_record(density, garbled=False):
    def write(folder, body):
        assert not any(" klu" in line for line in body)
        assert any(line.startswith("noise v(outp,outn)") for line in body)
        frequencies = np.geomspace(*blocks.NOISE_BAND, 121)
        if garbled:
            (folder / "noise.txt").write_text("1e4 1e-8\n1e5\n")
        else:
            save(folder / "noise.txt", [frequencies, np.full(frequencies.size, density)])
    return write


def test_front_end_noise_of_a_white_density(monkeypatch, where, tmp_path):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "channel.spice")
    (tmp_path / "channel.spice").write_text("")
    fake_ngspice(monkeypatch, noise_record(5e-9))
    found = blocks.front_end_noise(where, [], where["dir"] / "noise")
    assert found == pytest.approx(5e-9 * np.sqrt(blocks.NOISE_BAND[1] - blocks.NOISE_BAND[0]), rel=3e-3)


def test_garbled_noise_record_fails(monkeypatch, where, tmp_path):
    monkeypatch.setattr(blocks, "CHANNEL", tmp_path / "channel.spice")
    (tmp_path / "channel.spice").write_text("")
    fake_ngspice(monkeypatch, noise_record(5e-9, garbled=True))
    with pytest.raises(ValueError):
        blocks.front_end_noise(where, [], where["dir"] / "noise")


def quiet_pair(gm, edges=1):
    def write(folder, body):
        times = np.arange(0, blocks.QUIET_STOP_S, 2e-12)
        clock = np.where(times >= blocks.APERTURE_CLOCK_S, VDD, 0.0)
        if edges == 2:
            clock = np.where(times >= blocks.APERTURE_CLOCK_S + 0.3e-9, 0.0, clock)
            clock = np.where(times >= blocks.APERTURE_CLOCK_S + 0.4e-9, VDD, clock)
        active = (times >= blocks.APERTURE_CLOCK_S) & (times < blocks.APERTURE_CLOCK_S + 200e-12)
        save(folder / "quiet.txt", [times, clock, np.where(active, gm, 0.0)])
    return write


def test_sampler_noise_over_twice_the_aperture(monkeypatch, where):
    monkeypatch.setattr(blocks, "aperture", lambda where, include, common_mode, folder: 40e-12)
    fake_ngspice(monkeypatch, quiet_pair(1.5e-3))
    found = blocks.sampler_figures(where, [], 1.2, where["dir"])
    assert found["window"] == pytest.approx(80e-12)
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 * blocks.GAMMA / (1.5e-3 * 80e-12))
    assert found["sampler_noise"] == pytest.approx(expected, rel=0.03)


def test_a_sampler_that_decides_before_its_clock_fails(monkeypatch, where):
    monkeypatch.setattr(blocks, "aperture", lambda where, include, common_mode, folder: -5e-12)
    fake_ngspice(monkeypatch, quiet_pair(1.5e-3))
    with pytest.raises(BenchError):
        blocks.sampler_figures(where, [], 1.2, where["dir"])


def test_a_quiet_sampler_with_two_clock_edges_fails(monkeypatch, where):
    monkeypatch.setattr(blocks, "aperture", lambda where, include, common_mode, folder: 40e-12)
    fake_ngspice(monkeypatch, quiet_pair(1.5e-3, edges=2))
    with pytest.raises(BenchError):
        blocks.sampler_figures(where, [], 1.2, where["dir"])


# lane against model

def test_margin_comparison_of_a_waveform_the_model_made(monkeypatch):
    from benches.farend import prbs7
    from model import eye
    step = blocks.UI / eye.STEPS
    times = np.arange(0, 40e-9, step)
    pulse = np.where((times >= 14e-9) & (times < 15e-9), 0.2, 0.0) + np.where(
        (times >= 15e-9) & (times < 16e-9), 0.03, 0.0)
    found = {"pulse": pulse, "step": step}
    bits = prbs7(0x5A, 200)
    edges = np.arange(bits.size) * blocks.UI
    wave_times, volts = eye.superpose(pulse, step, bits, edges)
    same = blocks.margin_comparison(found, wave_times, volts, bits, edges)
    assert same["margin_model_mv"] == pytest.approx(170)
    assert same["margin_error_pct"] == pytest.approx(0, abs=1e-9)
    smaller = blocks.margin_comparison(found, wave_times, 0.8 * volts, bits, edges)
    assert smaller["margin_error_pct"] == pytest.approx(20)
    larger = blocks.margin_comparison(found, wave_times, 1.2 * volts, bits, edges)
    assert larger["margin_error_pct"] == pytest.approx(20)


# model on the measured blocks

def measured(pulse_volts):
    from model import eye
    step = blocks.UI / eye.STEPS
    times = np.arange(0, 40e-9, step)
    ring = {(band, code): 250e6 * 1.2 ** (band - 2) * 1.014 ** (code - 16) for band in range(4) for code in (0, 16, 31)}
    instants = {point: (np.arange(20) / hz / 20, 1 / hz) for point, hz in ring.items()}
    return {"pulse": np.where((times >= 14e-9) & (times < 15e-9), pulse_volts, 0.0), "step": step,
            "ring": ring, "instants": instants, "tau": 300e-9, "dac_step_v": 12e-3, "aperture": 40e-12,
            "window": 80e-12, "front_noise": 0.4e-3, "sampler_noise": 0.3e-3, "noise": 0.5e-3}


def test_a_closed_eye_gives_no_tolerance_but_a_fill():
    figures, kept = blocks.run_model(measured(0.04))
    assert figures["margin_best_mv"] < 0
    assert figures["jtol_uipp"] == 0
    assert kept["span"] is None
    assert 8 <= figures["fill_min"] <= figures["fill_max"] <= 55
    assert (figures["band"], figures["code"]) == (2, 16)
    assert figures["band3_mid_mhz"] == pytest.approx(300)


def test_missing_ring_points_fail_the_model():
    found = measured(0.3)
    for band in range(4):
        del found["ring"][(band, 31)]
    with pytest.raises(ValueError):
        blocks.run_model(found)


def test_only_measured_mid_codes_are_printed():
    found = measured(0.3)
    found["ring"] = {point: 1.01 * hz for point, hz in found["ring"].items() if point[0] < 3}
    found["instants"] = {(band, code): (np.arange(20) * 200e-12, 4e-9) for band in range(3) for code in range(32)}
    figures, _ = blocks.run_model(found)
    assert "band3_mid_mhz" not in figures
    assert figures["band2_mid_mhz"] == pytest.approx(252.5)


def test_model_noise_and_phase_figures_follow_the_measured_blocks():
    found = measured(0.2)
    figures, kept = blocks.run_model(found)
    assert figures["noise_mv"] == pytest.approx(0.5)
    assert figures["noise_front_mv"] == pytest.approx(0.4)
    assert figures["noise_sampler_mv"] == pytest.approx(0.3)
    assert figures["phase_step_min_ps"] == pytest.approx(200)
    assert figures["phase_step_max_ps"] == pytest.approx(200)
    assert figures["window_ps"] == pytest.approx(80)
    # a flat bit: offset and 7.03 sigma of 0.5 mV off its height
    assert figures["margin_phase2_mv"] == pytest.approx(200 - 45 - 7.03 * 0.5, abs=0.1)
    assert figures["sampled_open_ui"] == pytest.approx(figures["eye_open_ui"])
    assert kept["deviations"] == pytest.approx(np.zeros(20), abs=1e-12)


@pytest.mark.parametrize("shift", [40e-12, -40e-12])
def test_a_late_or_early_phase_narrows_the_sampled_span(shift):
    found = measured(0.2)
    even, _ = blocks.run_model(found)
    instants, period = found["instants"][(2, 16)]
    instants = instants.copy()
    instants[7] += shift
    found["instants"][(2, 16)] = (instants, period)
    figures, _ = blocks.run_model(found)
    assert figures["phase_step_min_ps"] == pytest.approx(160)
    assert figures["phase_step_max_ps"] == pytest.approx(240)
    assert figures["instant_spread_ui"] == pytest.approx(0.04)
    assert figures["sampled_open_ui"] == pytest.approx(even["sampled_open_ui"] - 0.04, abs=1e-9)


def test_missing_instants_at_the_kept_point_fail_the_model():
    found = measured(0.2)
    del found["instants"][(2, 16)]
    with pytest.raises(BenchError):
        blocks.run_model(found)
