import re

import numpy as np
import pytest

from benches import blocks
from benches.lane import BenchError

VDD = 1.8


@pytest.fixture
def where(tmp_path):
    return {"vdd": VDD, "dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "name": "tt"}


def fake_ngspice(monkeypatch, write):
    """Replace ngspice by write(folder, body), which leaves the files a run would."""
    def run(folder, title, body):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder, body)
        return folder
    monkeypatch.setattr(blocks, "run_ngspice", run)


def save(path, columns):
    np.savetxt(path, np.column_stack(columns))


# ring frequency

def pwl_levels(body, node):
    line = next(line for line in body if line.startswith(f"v{node} "))
    values = [float(v) for v in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def ring_waves(frequencies, dead=None, skew=None):
    """Ring phases at frequencies[band] as the band inputs select it.

    dead is a phase held low, skew maps a phase to a factor on its frequency.
    """
    def write(folder, body):
        stop = next(float(m.group(1)) for line in body if (m := re.match(r"tran 5p (\S+)", line)))
        times = np.arange(0, stop, 5e-12)
        band = sum((np.interp(times, *pwl_levels(body, f"band{bit}")) > VDD / 2).astype(int) << bit
                   for bit in range(2))
        rate = np.array([frequencies[b] for b in band])
        cycles = np.concatenate([[0], np.cumsum(rate[:-1] * np.diff(times))])
        phases = []
        for k in range(20):
            own = cycles * (skew or {}).get(k, 1.0)
            wave = VDD / 2 * (1 + np.sin(2 * np.pi * (own - k / 20) - 0.2))
            phases.append(np.zeros_like(times) if k == dead else wave)
        save(folder / "ring.txt", [times] + phases)
    return write


BANDS = {0: 160e6, 1: 200e6, 2: 245e6, 3: 300e6}


def test_ring_frequency_of_known_waves_in_every_band(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS))
    found = blocks.ring_run(where, [], 16, [(band, 16e-9) for band in range(4)], where["dir"] / "ring")
    assert found == pytest.approx(BANDS, rel=1e-3)


def test_phases_that_start_the_ring_do_not_move_its_frequency(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS, skew={0: 1.03, 1: 0.97}))
    found = blocks.ring_run(where, [], 16, [(2, 16e-9)], where["dir"] / "ring")
    assert found[2] == pytest.approx(245e6, rel=1e-3)


def test_phases_that_disagree_fail_the_ring_run(monkeypatch, where):
    skew = {k: (1.05 if k % 2 else 0.95) for k in range(20)}
    fake_ngspice(monkeypatch, ring_waves(BANDS, skew=skew))
    with pytest.raises(BenchError):
        blocks.ring_run(where, [], 16, [(2, 16e-9)], where["dir"] / "ring")


def test_a_dead_phase_fails_the_ring_run(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS, dead=7))
    with pytest.raises(BenchError):
        blocks.ring_code(where, [], 0, {band: 5e-9 for band in range(4)}, where["dir"] / "ring")


def test_a_short_guess_is_run_again_at_twice_the_length(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS))
    found = blocks.ring_code(where, [], 0, {0: 3.5e-9, 1: 5e-9, 2: 4e-9, 3: 3.4e-9}, where["dir"] / "ring")
    assert found == pytest.approx(BANDS, rel=1e-3)
    assert (where["dir"] / "ring" / "again").is_dir()


def test_too_short_a_run_fails_instead_of_guessing(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS))
    with pytest.raises(BenchError):
        blocks.ring_code(where, [], 0, {0: 1e-9, 1: 5e-9, 2: 4e-9, 3: 3.4e-9}, where["dir"] / "ring")


def test_ring_points_cover_three_codes_of_every_band(monkeypatch, where):
    fake_ngspice(monkeypatch, ring_waves(BANDS))
    found = blocks.ring_points(where, [], where["dir"] / "ring")
    assert sorted(found) == [(band, code) for band in range(4) for code in (0, 16, 31)]
    assert found[(3, 31)] == pytest.approx(BANDS[3], rel=1e-3)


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
    return {"pulse": np.where((times >= 14e-9) & (times < 15e-9), pulse_volts, 0.0), "step": step,
            "ring": ring, "tau": 300e-9, "dac_step_v": 12e-3, "aperture": 40e-12}


def test_a_closed_eye_gives_no_tolerance_but_a_fill():
    figures, kept = blocks.run_model(measured(0.04))
    assert figures["margin_best_mv"] < 0
    assert figures["jtol_uipp"] == 0
    assert kept["span"] is None
    assert 8 <= figures["fill_min"] <= figures["fill_max"] <= 55
    assert (figures["band"], figures["code"]) == (2, 16)


def test_missing_ring_points_fail_the_model():
    found = measured(0.3)
    del found["ring"][(1, 31)]
    with pytest.raises(ValueError):
        blocks.run_model(found)
