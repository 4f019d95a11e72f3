from pathlib import Path

import numpy as np
import pytest

from tests.ngspice import control_block, run_control

DECK = Path(__file__).resolve().parent.parent / "benches" / "offset.sp"
VDD = 1.8
FIRST_EDGE = 0.54e-9
PERIOD = 4e-9
CLOCK_TO_Q = 0.3e-9
STOP = 250e-9
RAMP = [(0.0, -48e-3), (8e-9, -48e-3), (128e-9, 48e-3), (248e-9, -48e-3)]


def ramp(time):
    times, volts = zip(*RAMP)
    return np.interp(time, times, volts)


def sampler_output(offset, memory):
    """PWL points of a sampler output that switches at offset +- memory on the deck's ramp."""
    state = 0
    points = [(0.0, 0.0)]
    edge = FIRST_EDGE
    while edge + CLOCK_TO_Q + 50e-12 < STOP:
        threshold = offset - memory if state else offset + memory
        decision = int(ramp(edge) > threshold)
        if decision != state:
            start = edge + CLOCK_TO_Q
            points += [(start, VDD * state), (start + 50e-12, VDD * decision)]
            state = decision
        edge += PERIOD
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def measure(tmp_path, offsets_mv, memory_mv=0.0):
    lines = ["offset arithmetic with known sampler outputs", f"vsup vdd 0 {VDD}"]
    for k, offset in enumerate(offsets_mv):
        if offset is None:
            lines.append(f"vq{k} q{k} 0 0")
        else:
            lines.append(f"vq{k} q{k} 0 pwl({sampler_output(offset * 1e-3, memory_mv * 1e-3)})")
        lines.append(f"rq{k} q{k} 0 1k")
    return run_control(tmp_path, lines, control_block(DECK), ("worst_mv", "mean_mv", "sigma_mv"))


def spread(worst_index, worst, other_index, other):
    offsets = [0.0] * 20
    offsets[worst_index] = worst
    offsets[other_index] = other
    return offsets


@pytest.mark.parametrize("offsets, worst", [
    (spread(3, 21.0, 12, -9.0), 21.0),
    (spread(3, -9.0, 12, 21.0), 21.0),
    (spread(5, -30.0, 17, 12.0), 30.0),
    (spread(5, 12.0, 17, -30.0), 30.0),
])
def test_worst_is_largest_magnitude(tmp_path, offsets, worst):
    figures, _ = measure(tmp_path, offsets)
    # one ramp step is 3.2 mV, so each threshold is known to half a step
    assert figures["worst_mv"] == pytest.approx(worst, abs=1.7)


def test_memory_cancels_between_up_and_down(tmp_path):
    offsets = [(-1) ** k * (1.5 * k) for k in range(20)]
    figures, _ = measure(tmp_path, offsets, memory_mv=2.5)
    assert figures["worst_mv"] == pytest.approx(28.5, abs=1.7)
    assert figures["mean_mv"] == pytest.approx(np.mean(offsets), abs=1.7)


def test_sampler_beyond_the_ramp_voids_the_run(tmp_path):
    offsets = [0.0] * 20
    offsets[8] = 55.0
    figures, log = measure(tmp_path, offsets)
    assert "worst_mv" not in figures
    assert "sampler 8 did not decide" in log


def test_stuck_sampler_voids_the_run(tmp_path):
    offsets = [0.0] * 20
    offsets[14] = None
    figures, log = measure(tmp_path, offsets)
    assert "worst_mv" not in figures
    assert "sampler 14 did not decide" in log


@pytest.mark.parametrize("offset", [20.0, -20.0])
def test_sign_of_the_offset_is_kept(tmp_path, offset):
    figures, _ = measure(tmp_path, [offset] * 20, memory_mv=2.0)
    assert figures["mean_mv"] == pytest.approx(offset, abs=1.7)
    assert figures["worst_mv"] == pytest.approx(abs(offset), abs=1.7)
