import numpy as np
import pytest

from benches.lane import BenchError
from benches.retiming import analyse, bank_margins, changes, falling_edges, stable_window, worst_margins

NS = 1e-9
PERIOD = 4 * NS


def outputs(first, count=10, cycles=4, step=0.2 * NS):
    """Change times of a bank whose sampler k settles at first + k * step every cycle."""
    return [list(first + k * step + np.arange(cycles) * PERIOD) for k in range(count)]


def bank_a():
    # ph0 to ph9 decide at 0 to 1.8 ns, outputs settle 0.3 ns later, latch closes at 3.8 ns
    return [3.8 * NS], outputs(0.3 * NS)


def bank_b():
    # ph10 to ph19 decide at 2.0 to 3.8 ns, latch closes at 5.8 ns
    return [5.8 * NS], outputs(2.3 * NS)


# crossings

def test_changes_find_both_directions_at_the_level():
    times = np.linspace(0, 4 * NS, 401)
    volts = np.interp(times, np.array([0, 1, 1.1, 3, 3.2, 4]) * NS, [0, 0, 1.8, 1.8, 0, 0])
    assert changes(times, volts, 0.9) == pytest.approx([1.05 * NS, 3.1 * NS], abs=1e-13)
    assert falling_edges(times, volts, 0.9) == pytest.approx([3.1 * NS], abs=1e-13)


# margins of one bank

def test_bank_margins_of_regular_outputs():
    setup, hold = bank_margins(*bank_a(), PERIOD)
    assert setup == pytest.approx(1.7 * NS)
    assert hold == pytest.approx(0.5 * NS)


def test_late_output_sets_setup():
    closing, changed = bank_a()
    changed[4][0] = 3.5 * NS
    setup, hold = bank_margins(closing, changed, PERIOD)
    assert setup == pytest.approx(0.3 * NS)
    assert hold == pytest.approx(0.5 * NS)


def test_early_output_sets_hold():
    closing, changed = bank_a()
    changed[2][1] = 3.9 * NS
    setup, hold = bank_margins(closing, changed, PERIOD)
    assert setup == pytest.approx(1.7 * NS)
    assert hold == pytest.approx(0.1 * NS)


def test_missing_output_change_fails():
    closing, changed = bank_a()
    del changed[7][0]
    with pytest.raises(BenchError):
        bank_margins(closing, changed, PERIOD)


def test_bank_that_never_closes_fails():
    with pytest.raises(BenchError):
        bank_margins([], outputs(0.3 * NS), PERIOD)


# worst over both banks

@pytest.mark.parametrize("late_bank", [0, 1])
def test_worst_setup_comes_from_either_bank(late_bank):
    banks = [bank_a(), bank_b()]
    closing, changed = banks[late_bank]
    changed[9][0] = closing[0] - 0.25 * NS
    setup, hold, each = worst_margins(banks, PERIOD)
    assert setup == pytest.approx(0.25 * NS)
    assert each[1 - late_bank][0] == pytest.approx(1.7 * NS)
    assert hold == pytest.approx(0.5 * NS)


@pytest.mark.parametrize("early_bank", [0, 1])
def test_worst_hold_comes_from_either_bank(early_bank):
    banks = [bank_a(), bank_b()]
    closing, changed = banks[early_bank]
    changed[0][1] = closing[0] + 0.15 * NS
    setup, hold, each = worst_margins(banks, PERIOD)
    assert hold == pytest.approx(0.15 * NS)
    assert each[1 - early_bank][1] == pytest.approx(0.5 * NS)
    assert setup == pytest.approx(1.7 * NS)


# window of the retimed bits

def retimed_banks():
    openings = [[1.9 * NS + n * PERIOD for n in range(4)], [3.9 * NS + n * PERIOD for n in range(4)]]
    retimed = [outputs(2.0 * NS, step=0.05 * NS), outputs(4.0 * NS, step=0.05 * NS)]
    return openings, retimed


def test_window_runs_from_last_settle_to_first_change():
    openings, retimed = retimed_banks()
    start, end = stable_window([0.0, PERIOD], openings, retimed)
    # bank b settles last at 4.45 ns, bank a changes first at 6.0 ns
    assert start == pytest.approx(4.45 * NS)
    assert end == pytest.approx(6.0 * NS)


@pytest.mark.parametrize("late", [(5.0, 5.2), (5.2, 5.0)])
def test_window_start_is_the_later_bank(late):
    openings, retimed = retimed_banks()
    retimed[0][3][0] = late[0] * NS
    retimed[1][6][0] = late[1] * NS
    start, end = stable_window([0.0], openings, retimed)
    assert start == pytest.approx(5.2 * NS)
    assert end == pytest.approx(6.0 * NS)


def test_window_does_not_depend_on_bank_order():
    openings, retimed = retimed_banks()
    retimed[1][2][1] = 7.95 * NS
    forward = stable_window([0.0], openings, retimed)
    backward = stable_window([0.0], openings[::-1], retimed[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((4.45 * NS, 6.0 * NS))


def test_early_change_in_next_cycle_sets_window_end():
    openings, retimed = retimed_banks()
    openings[0][1] = 5.5 * NS
    retimed[0][8][1] = 5.55 * NS
    start, end = stable_window([0.0], openings, retimed)
    assert start == pytest.approx(4.45 * NS)
    assert end == pytest.approx(5.55 * NS)


def test_retimed_bit_that_never_changes_fails():
    openings, retimed = retimed_banks()
    retimed[1][5] = []
    with pytest.raises(BenchError):
        stable_window([0.0], openings, retimed)


def test_cycle_whose_reopening_ends_the_record_is_left_out():
    openings, retimed = retimed_banks()
    last = [bits[:3] for bits in retimed[1]]
    start, end = stable_window([0.0, 2 * PERIOD], openings, [retimed[0], last])
    assert (start, end) == pytest.approx((4.45 * NS, 6.0 * NS))
    with pytest.raises(BenchError):
        stable_window([2 * PERIOD], openings, [retimed[0], last])


def test_window_without_a_complete_cycle_fails():
    openings, retimed = retimed_banks()
    with pytest.raises(BenchError):
        stable_window([20 * NS], openings, retimed)


# whole analysis on known waveforms

VDD = 1.8
EDGE = 40e-12
STEP = 0.2 * NS


def levels(times, changes_at, start=0.0):
    """Rail-to-rail wave that starts at start and flips at each change, crossing half the supply there."""
    points_t, points_v = [0.0], [start]
    value = start
    for moment in sorted(changes_at):
        points_t += [moment - EDGE / 2, moment + EDGE / 2]
        points_v += [value, VDD - value]
        value = VDD - value
    points_t.append(times[-1] + 1e-9)
    points_v.append(value)
    return np.interp(times, points_t, points_v)


def clock(times, rise, high=PERIOD / 2):
    starts = rise + np.arange(0, 9) * PERIOD
    return levels(times, np.concatenate([starts, starts + high]))


def slice_waves(late_q19=0.0, early_q0=0.0):
    """Columns as a retiming run writes them, for an ideal ring with 250 MHz phases."""
    times = np.arange(0, 34 * NS, 2e-12)
    cycles = np.arange(0, 9) * PERIOD
    phases = [clock(times, k * STEP) for k in range(20)]
    cka = clock(times, 9 * STEP + 70e-12)
    ckb = clock(times, 19 * STEP + 70e-12)
    ckl = clock(times, 6 * STEP + 80e-12)
    # input sign changes midway between ph5 and ph6
    difference = np.where(levels(times, 5.5 * STEP + cycles) > VDD / 2, 0.2, -0.2)

    settle = [k * STEP + 0.25 * NS + cycles for k in range(20)]
    settle[19] = settle[19] + late_q19
    settle[0] = settle[0] - early_q0
    outputs = [levels(times, moments) for moments in settle]

    # each retimed bit follows its sample 0.1 ns after the later of its sample and the latch opening
    retimed = []
    for k in range(20):
        opening = (9 * STEP if k < 10 else 19 * STEP) + 70e-12 + cycles
        retimed.append(levels(times, np.maximum(settle[k], opening) + 0.1 * NS))
    return np.vstack([times, *phases, cka, ckb, ckl, difference, *outputs, *retimed])


def test_analysis_of_ideal_slice():
    figures = analyse(slice_waves(), VDD)
    # latches close 70 ps after ph9 and ph19 fall, 2.05 ns after the last sample settles
    assert figures["retiming_setup_ps"] == pytest.approx(1820, abs=2)
    assert figures["retiming_hold_ps"] == pytest.approx(380, abs=2)
    assert figures["retiming_window_start_ns"] == pytest.approx(4.15, abs=0.002)
    assert figures["retiming_window_end_ns"] == pytest.approx(5.97, abs=0.002)
    assert figures["retiming_capture_early_ns"] == pytest.approx(5.28, abs=0.002)
    assert figures["retiming_data_clearance_ps"] == pytest.approx(100, abs=2)
    assert figures["retiming_ring_mhz"] == pytest.approx(250, abs=0.1)


def test_analysis_finds_late_sample_in_bank_b_and_early_one_in_bank_a():
    figures = analyse(slice_waves(late_q19=0.3 * NS, early_q0=0.2 * NS), VDD)
    assert figures["retiming_setup_b_ps"] == pytest.approx(1520, abs=2)
    assert figures["retiming_setup_a_ps"] == pytest.approx(1820, abs=2)
    assert figures["retiming_hold_a_ps"] == pytest.approx(180, abs=2)
    assert figures["retiming_setup_ps"] == pytest.approx(1520, abs=2)
    assert figures["retiming_hold_ps"] == pytest.approx(180, abs=2)


def test_analysis_fails_when_a_sample_stops_toggling():
    waves = slice_waves()
    waves[1 + 20 + 4 + 7] = 0.0
    with pytest.raises(BenchError):
        analyse(waves, VDD)
