import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, sweeps

CASES = Path(__file__).resolve().parent / "cases" / "sweeps"


# fifo margin

def test_margin_of_a_centred_fill():
    assert sweeps.fifo_margin(27, 36) == 19


@pytest.mark.parametrize("fill_min, fill_max, margin", [(10, 45, 2), (18, 53, 2), (12, 40, 4), (30, 51, 4)])
def test_margin_is_taken_to_the_nearer_end(fill_min, fill_max, margin):
    assert sweeps.fifo_margin(fill_min, fill_max) == margin


@pytest.mark.parametrize("fill_min, fill_max", [(5, 30), (30, 58)])
def test_margin_is_negative_outside_the_usable_fill(fill_min, fill_max):
    assert sweeps.fifo_margin(fill_min, fill_max) == -3


def test_margin_at_the_ends_is_zero():
    assert sweeps.fifo_margin(loop.FILL_LOW, loop.FILL_HIGH) == 0


@pytest.mark.parametrize("fill_min, fill_max", [(36, 27), (math.nan, 36), (27, math.inf)])
def test_garbled_fill_range_fails(fill_min, fill_max):
    with pytest.raises(ValueError):
        sweeps.fifo_margin(fill_min, fill_max)


def test_missing_fill_fails():
    with pytest.raises((ValueError, TypeError)):
        sweeps.fifo_margin(None, 36)


# verdict and worst point

def point(margin, jtol, value=0.0):
    return {"corner": "tt", "sweep": "rate", "value": value, "margin": margin, "jtol_uipp": jtol}


@pytest.mark.parametrize("margin, jtol, missed", [
    (0, 4.0, 0), (-1, 900.0, 1), (19, 3.9, 1), (-2, 1.0, 2), (19, math.nan, 1)])
def test_failures_name_each_miss(margin, jtol, missed):
    assert len(sweeps.failures(point(margin, jtol))) == missed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least_margin_and_least_tolerance_in_either_order(order):
    points = [point(19, 900.0, 1.0), point(5, 1200.0, 2.0), point(12, 300.0, 3.0)][::order]
    least_margin, least_jtol = sweeps.worst(points)
    assert least_margin["value"] == 2.0
    assert least_jtol["value"] == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sweeps.worst([])


# model files

def test_loader_builds_the_loop_of_the_run():
    model, open_eye = sweeps.load_corner(CASES / "exponential")
    assert (model.band, model.base, model.span) == (2, 16, (0.3, 0.7))
    assert model.tau == pytest.approx(300e-9)
    assert open_eye


@pytest.mark.parametrize("case", ["short_table", "no_tau", "truncated", "absent"])
def test_loader_refuses_a_garbled_or_missing_run(case):
    with pytest.raises(ValueError):
        sweeps.load_corner(CASES / case)


# offset reaches the loop

def recording(seen):
    def simulate(model, stimulus, duration, settle):
        seen.append((stimulus.spread_hz, stimulus.offset_ppm))
        lanes = np.asarray(stimulus.jitter_uipp).size
        return {"fill_min": np.full(lanes, 30.0), "fill_max": np.full(lanes, 34.0),
                "phase_min": np.full(lanes, 0.45), "phase_max": np.full(lanes, 0.55)}
    return simulate


def test_default_offset_is_plus_300_ppm(monkeypatch):
    seen = []
    monkeypatch.setattr(loop, "simulate", recording(seen))
    model, _ = sweeps.load_corner(CASES / "exponential")
    loop.settled_fill(model)
    loop.tolerance(model, 10e3, points=4, refine=2)
    assert {offset for _, offset in seen} == {300.0}


def test_sweep_points_pass_rate_and_offset_on(monkeypatch):
    seen = []
    monkeypatch.setattr(loop, "simulate", recording(seen))
    rate = sweeps.sweep_point(("tt", CASES / "exponential", "rate", 21e3))
    assert {spread for spread, _ in seen} == {21e3}
    assert {offset for _, offset in seen} == {300.0}
    seen.clear()
    offset = sweeps.sweep_point(("tt", CASES / "exponential", "offset", -1500.0))
    assert {spread for spread, _ in seen} == {30e3, 33e3}
    assert {offset for _, offset in seen} == {-1500.0}
    assert rate["margin"] == offset["margin"] == 21
    assert rate["failures"] == offset["failures"] == []


def test_offset_moves_the_settled_fill_the_right_way():
    model, _ = sweeps.load_corner(CASES / "exponential")
    model.track_base = False
    fast = loop.settled_fill(model, spread_rates=(30e3,), offset_ppm=20000.0)
    slow = loop.settled_fill(model, spread_rates=(30e3,), offset_ppm=-20000.0)
    assert fast["fill_min"] > 36
    assert slow["fill_max"] < 28


@pytest.mark.parametrize("fills", [{30e3: (25.0, 33.0), 33e3: (29.0, 38.0)}, {30e3: (29.0, 38.0), 33e3: (25.0, 33.0)}])
def test_settled_fill_keeps_the_wider_reach_of_either_rate(monkeypatch, fills):
    def simulate(model, stimulus, duration, settle):
        low, high = fills[stimulus.spread_hz]
        return {"fill_min": np.array([low]), "fill_max": np.array([high]),
                "phase_min": np.array([0.45]), "phase_max": np.array([0.55])}
    monkeypatch.setattr(loop, "simulate", simulate)
    model, _ = sweeps.load_corner(CASES / "exponential")
    settled = loop.settled_fill(model, spread_rates=(30e3, 33e3), offset_ppm=-1500.0)
    assert (settled["fill_min"], settled["fill_max"]) == (25.0, 38.0)
    assert sweeps.fifo_margin(settled["fill_min"], settled["fill_max"]) == 17
