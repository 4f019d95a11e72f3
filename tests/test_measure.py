import numpy as np
import pytest

from benches.farend import prbs7
from benches.measure import (BOLTZMANN, capture_margins, compare_bits, crossing_delay, crossings, cycle_instants,
                             decision_delay, decision_time, energy_per_bit, error_pct, eye, far_end_timing,
                             integrated_noise, mean_rate, offset_ppm, phase_steps, rate_drift_ppm, read_columns,
                             ring_settled, ring_settling, sampler_noise, supply_current)

UI = 1e-9


def sent_bits(count=300):
    return prbs7(0x5A, count)


# bit comparison

def test_clean_record_has_no_errors_at_its_offset():
    sent = sent_bits()
    result = compare_bits(sent, sent[37:237])
    assert result == {"errors": 0, "bits": 200, "offset": 37}


def test_swapped_pair_counts_two_errors():
    sent = sent_bits()
    decoded = sent[10:210].copy()
    k = np.flatnonzero(decoded[50:-1] != decoded[51:])[0] + 50
    decoded[[k, k + 1]] = decoded[[k + 1, k]]
    assert compare_bits(sent, decoded)["errors"] == 2


def test_missing_bit_is_not_realigned_away():
    sent = sent_bits()
    decoded = np.delete(sent[10:210], 100)
    assert compare_bits(sent, decoded)["errors"] >= 20


def test_reset_words_ahead_of_data_count_as_errors():
    sent = sent_bits()
    decoded = np.concatenate([np.zeros(16, int), sent[40:200]])
    assert compare_bits(sent, decoded)["errors"] >= 4


@pytest.mark.parametrize("decoded", [[], [0, 1, 2] * 60, np.zeros((2, 100))])
def test_garbled_decoded_bits_raise(decoded):
    with pytest.raises(ValueError):
        compare_bits(sent_bits(), decoded)


def test_too_few_bits_raise():
    sent = sent_bits()
    with pytest.raises(ValueError):
        compare_bits(sent, sent[:126])


# eye

def nrz_wave(bits, amplitude, rise, delay, jitter=0.0, points=40):
    edges = np.arange(bits.size) * UI
    times = np.arange(0, bits.size * UI + 20e-9, UI / points)
    volts = np.full(times.size, amplitude * (2 * bits[0] - 1), float)
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        shift = jitter if k % 2 else -jitter
        start = edges[k] + delay + shift
        step = amplitude * (2 * bits[k] - 1) - amplitude * (2 * bits[k - 1] - 1)
        volts += step * np.clip((times - start) / rise, 0, 1)
    return times, volts, edges


def test_eye_of_clean_nrz_is_its_swing():
    bits = sent_bits(200)
    times, volts, edges = nrz_wave(bits, 0.15, 100e-12, 13.3e-9)
    result = eye(times, volts, edges, bits, UI)
    assert result["height"] == pytest.approx(0.30, rel=0.02)
    assert result["width"] >= 0.9
    assert result["delay"] == pytest.approx(13.3e-9, abs=0.1e-9)


def test_eye_width_shrinks_with_edge_spread():
    bits = sent_bits(200)
    times, volts, edges = nrz_wave(bits, 0.2, 100e-12, 5e-9, jitter=150e-12)
    result = eye(times, volts, edges, bits, UI)
    assert result["width"] == pytest.approx(0.7, abs=0.04)
    assert result["height"] == pytest.approx(0.4, rel=0.02)


def test_inverted_waveform_has_a_closed_eye():
    bits = sent_bits(200)
    times, volts, edges = nrz_wave(bits, 0.2, 100e-12, 5e-9)
    result = eye(times, -volts, edges, bits, UI, max_delay=4e-9)
    assert result["height"] < 0
    assert result["width"] == 0


def test_eye_rejects_a_ragged_waveform():
    bits = sent_bits(200)
    times, volts, edges = nrz_wave(bits, 0.2, 100e-12, 5e-9)
    with pytest.raises(ValueError):
        eye(times, volts[:-3], edges, bits, UI)
    with pytest.raises(ValueError):
        eye(times[::-1], volts, edges, bits, UI)


# phase steps

def ring_edges(skew=None, cycles=3, period=4e-9):
    edges = []
    for k in range(20):
        shift = 0.0 if skew is None or k != skew[0] else skew[1]
        edges.append(np.arange(cycles) * period + k * period / 20 + shift)
    return edges


def test_even_phases_step_by_a_twentieth():
    low, high = phase_steps(ring_edges(), 4e-9)
    assert low == pytest.approx(200e-12)
    assert high == pytest.approx(200e-12)


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_one_late_or_early_phase_shows_both_ways(shift):
    low, high = phase_steps(ring_edges(skew=(7, shift)), 4e-9)
    assert low == pytest.approx(170e-12)
    assert high == pytest.approx(230e-12)


def test_phases_in_reverse_order_raise():
    with pytest.raises(ValueError):
        phase_steps(ring_edges()[::-1], 4e-9)


def test_missing_phase_raises():
    edges = ring_edges()
    edges[4] = np.array([])
    with pytest.raises(ValueError):
        phase_steps(edges, 4e-9)


# energy

def test_energy_of_a_steady_supply():
    times = np.linspace(0, 100e-9, 101)
    current = np.full(times.size, -5e-3)
    assert energy_per_bit(times, current, 1.8, 1e9, 10e-9, 90e-9) == pytest.approx(9e-12)


def test_energy_with_the_wrong_current_sign_raises():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        energy_per_bit(times, np.full(times.size, 5e-3), 1.8, 1e9, 10e-9, 90e-9)


def test_energy_outside_the_record_raises():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        energy_per_bit(times, np.full(times.size, -5e-3), 1.8, 1e9, 200e-9, 300e-9)


# simulator output

def test_simulator_columns_are_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1 2\n1 3 4\n")
    t, a, b = read_columns(path, 3)
    assert list(b) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 2\n1 3\n", "0 1 nan\n1 2 3\n", "time v\n0 1\n"])
def test_garbled_simulator_output_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_columns(path, 3)


def test_missing_simulator_output_raises(tmp_path):
    with pytest.raises(ValueError):
        read_columns(tmp_path / "none.txt", 3)


# ring settling

def edge_train(periods, phases=20, start=0.5e-9):
    """Rising edges of every phase of a ring whose n-th cycle lasts periods[n]."""
    cycles = start + np.concatenate([[0], np.cumsum(periods)])
    return [cycles + k * periods[-1] / phases for k in range(phases)]


def test_settled_ring_gives_its_period():
    settling = ring_settling(edge_train([4.3e-9] + [4e-9] * 4))
    assert settling["period"] == pytest.approx(4e-9, rel=1e-9)
    assert settling["change"] == pytest.approx(0, abs=1e-9)
    assert settling["spread"] == pytest.approx(0, abs=1e-9)
    assert ring_settled(settling)


def test_ring_that_still_slows_is_not_settled():
    periods = 4e-9 * (1 + 0.05 * (1 - 0.5 ** np.arange(5)))
    settling = ring_settling(edge_train(periods))
    assert settling["period"] == pytest.approx(periods[-1], rel=1e-9)
    assert settling["change"] == pytest.approx((periods[-1] - periods[-2]) / periods[-1], rel=1e-6)
    assert settling["change"] > 0
    assert not ring_settled(settling)
    later = 4e-9 * (1 + 0.05 * (1 - 0.5 ** np.arange(10)))
    assert ring_settled(ring_settling(edge_train(later)))


def test_ring_that_still_speeds_up_is_not_settled():
    periods = 4e-9 * (1 - 0.05 * (1 - 0.5 ** np.arange(5)))
    settling = ring_settling(edge_train(periods))
    assert settling["change"] < -2e-3
    assert not ring_settled(settling)


def test_first_period_is_left_out():
    settling = ring_settling(edge_train([8e-9, 4e-9, 4e-9]))
    assert settling["period"] == pytest.approx(4e-9, rel=1e-9)
    assert ring_settled(settling)
    with pytest.raises(ValueError):
        ring_settling(edge_train([8e-9, 4e-9]))
    assert not ring_settled(ring_settling(edge_train([8e-9, 4e-9]), skip=0))


def test_phase_off_the_period_fails_the_spread():
    rises = edge_train([4e-9] * 5)
    rises[7] = np.append(rises[7][:-1], rises[7][-1] + 0.1e-9)
    settling = ring_settling(rises)
    assert settling["spread"] == pytest.approx(0.1 / 4, rel=1e-6)
    assert not ring_settled(settling)


@pytest.mark.parametrize("damage", ["dead", "short", "swapped", "nan", "one phase", "nested"])
def test_missing_or_garbled_edges_raise(damage):
    rises = edge_train([4e-9] * 5)
    if damage == "dead":
        rises[3] = np.array([])
    elif damage == "short":
        rises[3] = rises[3][:2]
    elif damage == "swapped":
        rises[3] = rises[3][[0, 2, 1, 3, 4, 5]]
    elif damage == "nan":
        rises[3] = np.where(np.arange(rises[3].size) == 2, np.nan, rises[3])
    elif damage == "one phase":
        rises = rises[:1]
    else:
        rises[3] = np.stack([rises[3], rises[3]])
    with pytest.raises(ValueError):
        ring_settling(rises)


# error against a reference

def test_error_is_the_distance_in_either_direction():
    assert error_pct(254.6, 250.0) == pytest.approx(1.84)
    assert error_pct(245.4, 250.0) == pytest.approx(1.84)
    assert error_pct(250.0, 254.6) == pytest.approx(100 * 4.6 / 254.6)


@pytest.mark.parametrize("value, reference", [(250.0, 0.0), (250.0, -250.0), (np.nan, 250.0), (250.0, np.inf)])
def test_error_against_a_garbled_reference_raises(value, reference):
    with pytest.raises(ValueError):
        error_pct(value, reference)


def test_mean_rate_of_a_steady_clock():
    edges = 1e-9 + np.arange(30) * 4e-9
    assert mean_rate(edges, after=10e-9) == pytest.approx(250e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [3e-9, 2e-9, 4e-9, 5e-9], [1e-9, np.nan, 3e-9, 4e-9]])
def test_mean_rate_of_too_few_or_garbled_edges_raises(edges):
    with pytest.raises(ValueError):
        mean_rate(edges)


def test_crossings_carry_their_direction():
    times = np.linspace(0, 4e-9, 4001)
    volts = np.sin(2 * np.pi * 250e6 * times + 0.1)
    at, direction = crossings(times, volts)
    assert at == pytest.approx([2e-9 - 0.1 / (2 * np.pi * 250e6), 4e-9 - 0.1 / (2 * np.pi * 250e6)], abs=1e-13)
    assert list(direction) == [-1, 1]


def test_crossing_delay_of_a_delayed_pattern():
    bits = prbs7(0x5A, 60)
    edges = np.arange(bits.size) * 1e-9
    times = np.arange(0, 62e-9, 1e-12)
    # ramps from bit centre to bit centre cross at the launch, here moved by 1.37 ns
    wave = np.interp(times - 1.37e-9, edges + 0.5e-9, 2.0 * bits - 1)
    delay = crossing_delay(times, wave, edges, bits, guess=1.2e-9, ui=1e-9)
    assert delay == pytest.approx(1.37e-9, abs=2e-12)


def test_crossing_delay_of_an_inverted_pattern_finds_nothing():
    bits = prbs7(0x5A, 60)
    edges = np.arange(bits.size) * 1e-9
    times = np.arange(0, 62e-9, 1e-12)
    wave = np.interp(times - 1.37e-9, edges + 0.5e-9, 1 - 2.0 * bits)
    # the crossings of the wrong direction lie a whole bit or more away from every guess
    with pytest.raises(ValueError):
        crossing_delay(times, wave, edges, bits, guess=1.37e-9, ui=1e-9)


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_far_end_timing_places_the_bit_and_drifts_the_right_way(ppm):
    ring_hz, boundary, delay = 249.9e6, 21.3e-9, 3.4e-9
    ui, start = far_end_timing(ring_hz, boundary, delay, ppm, lead_ui=0.03, align_bit=40)
    slot = 1 / (4 * ring_hz)
    assert offset_ppm(ui, ring_hz) == pytest.approx(ppm, rel=1e-9)
    assert 0 <= start < slot
    crossing = start + 40 * ui + delay
    place = (crossing - boundary + slot / 2) % slot - slot / 2
    assert place == pytest.approx(np.sign(ppm) * 0.03 * ui, abs=1e-15)
    # faster data crosses earlier against the ring's slots as the run goes on
    later = start + 240 * ui + delay
    moved = (later - boundary + slot / 2) % slot - slot / 2 - place
    assert moved == pytest.approx(-ppm * 1e-6 * 200 * slot, rel=0.01)


def test_far_end_at_the_ring_rate_raises():
    with pytest.raises(ValueError):
        far_end_timing(250e6, 20e-9, 3e-9, 0.0)


def test_offset_of_a_faster_far_end_is_positive():
    assert offset_ppm(1e-9 / 1.0003, 250e6) == pytest.approx(300, rel=1e-6)
    assert offset_ppm(1e-9, 250e6 * 1.0003) == pytest.approx(-300, rel=1e-3)


# noise

def log_grid(low=1e3, high=20e9, per_decade=20):
    return np.geomspace(low, high, int(round(per_decade * np.log10(high / low))) + 1)


def test_white_density_integrates_to_its_root_bandwidth():
    frequencies = log_grid()
    density = np.full(frequencies.size, 10e-9)
    assert integrated_noise(frequencies, density, 1e6, 1e9) == pytest.approx(10e-9 * np.sqrt(999e6), rel=2e-3)
    assert integrated_noise(frequencies, 2 * density, 1e6, 1e9) == pytest.approx(20e-9 * np.sqrt(999e6), rel=2e-3)


def test_flicker_density_integrates_to_its_log_ratio():
    frequencies = log_grid()
    density = 1e-6 / np.sqrt(frequencies)
    assert integrated_noise(frequencies, density, 10e3, 10e9) == pytest.approx(1e-6 * np.sqrt(np.log(1e6)), rel=1e-6)


def test_band_between_grid_points_takes_only_its_part():
    frequencies = log_grid()
    density = np.where(frequencies < 1e8, 10e-9, 0.0)
    assert integrated_noise(frequencies, density, 1.3e6, 7.7e7) == pytest.approx(
        10e-9 * np.sqrt(7.7e7 - 1.3e6), rel=2e-3)


@pytest.mark.parametrize("damage", ["outside", "reversed", "nan", "ragged", "negative", "empty band"])
def test_missing_or_garbled_noise_record_raises(damage):
    frequencies = log_grid()
    density = np.full(frequencies.size, 10e-9)
    low, high = 10e3, 10e9
    if damage == "outside":
        high = 40e9
    elif damage == "reversed":
        frequencies = frequencies[::-1]
    elif damage == "nan":
        density[5] = np.nan
    elif damage == "ragged":
        density = density[:-1]
    elif damage == "negative":
        density[5] = -1e-9
    else:
        low = high
    with pytest.raises(ValueError):
        integrated_noise(frequencies, density, low, high)


def test_sampler_noise_of_a_steady_pair():
    times = np.linspace(-20e-12, 200e-12, 221)
    gm = np.full(times.size, 2e-3)
    expected = np.sqrt(4 * BOLTZMANN * 300.15 / (2e-3 * 50e-12))
    assert sampler_noise(times, gm, 0.0, 50e-12, 27.0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.407e-3, rel=2e-3)
    assert sampler_noise(times, gm / 2, 0.0, 50e-12, 27.0) == pytest.approx(np.sqrt(2) * expected, rel=1e-6)
    assert sampler_noise(times, gm, 0.0, 50e-12, 27.0, gamma=2.0) == pytest.approx(np.sqrt(2) * expected, rel=1e-6)
    hot = sampler_noise(times, gm, 0.0, 50e-12, 125.0)
    assert hot == pytest.approx(expected * np.sqrt(398.15 / 300.15), rel=1e-6)


def test_sampler_noise_counts_only_its_window():
    times = np.linspace(-20e-12, 200e-12, 2201)
    gm = np.where((times >= 10e-12) & (times < 60e-12), 2e-3, 0.0)
    early = sampler_noise(times, gm, 0.0, 35e-12, 27.0)
    assert early == pytest.approx(np.sqrt(4 * BOLTZMANN * 300.15 / (2e-3 * 25e-12)), rel=5e-3)
    assert sampler_noise(times, gm, 0.0, 150e-12, 27.0) < early


@pytest.mark.parametrize("damage", ["outside", "no gm", "nan", "ragged", "kelvin"])
def test_missing_or_garbled_gm_raises(damage):
    times = np.linspace(-20e-12, 200e-12, 221)
    gm = np.full(times.size, 2e-3)
    start, width, temperature = 0.0, 50e-12, 27.0
    if damage == "outside":
        width = 300e-12
    elif damage == "no gm":
        gm = np.zeros(times.size)
    elif damage == "nan":
        gm[30] = np.nan
    elif damage == "ragged":
        gm = gm[:-1]
    else:
        temperature = -300.0
    with pytest.raises(ValueError):
        sampler_noise(times, gm, start, width, temperature)


# ring instants

STEPS_PS = np.array([190, 205, 210, 195, 200] * 4, float)


def uneven_ring(cycles=5, start=0.7e-9):
    places = np.concatenate([[0.0], np.cumsum(STEPS_PS[:-1])]) * 1e-12
    period = STEPS_PS.sum() * 1e-12
    return [start + places[k] + period * np.arange(cycles) for k in range(20)], places, period


def test_instants_of_an_uneven_ring():
    rises, places, period = uneven_ring()
    instants, found = cycle_instants(rises)
    assert found == pytest.approx(period)
    assert instants == pytest.approx(places, abs=1e-15)
    assert np.diff(np.append(instants, found)) * 1e12 == pytest.approx(STEPS_PS)


def test_a_cycle_cut_off_at_the_end_is_left_out():
    rises, places, _ = uneven_ring()
    rises[19] = rises[19][:-2]
    instants, _ = cycle_instants(rises)
    assert instants == pytest.approx(places, abs=1e-15)


@pytest.mark.parametrize("damage", ["swapped", "dead", "nan", "one phase", "out of order"])
def test_missing_or_garbled_ring_edges_raise(damage):
    rises, _, _ = uneven_ring()
    if damage == "swapped":
        rises[3], rises[4] = rises[4], rises[3]
    elif damage == "dead":
        rises[6] = np.array([])
    elif damage == "nan":
        rises[6] = np.where(np.arange(5) == 4, np.nan, rises[6])
    elif damage == "one phase":
        rises = rises[:1]
    else:
        rises[6] = rises[6][::-1]
    with pytest.raises(ValueError):
        cycle_instants(rises)


def sampled_levels(delay, crossings_at, directions, edges):
    """Levels that ideal samplers deciding `delay` after their edges read on an nrz with these crossings."""
    levels = []
    for clock in edges:
        decided = []
        for edge in clock:
            passed = np.flatnonzero(crossings_at <= edge + delay)
            decided.append(int(directions[passed[-1]] > 0) if passed.size else int(directions[0] < 0))
        levels.append(decided)
    return levels


@pytest.mark.parametrize("delay", [25e-12, 60e-12, -20e-12])
def test_decision_delay_of_ideal_samplers(delay):
    rng = np.random.default_rng(7)
    crossings_at = np.cumsum(rng.uniform(0.9e-9, 2.1e-9, 60))
    directions = np.where(np.arange(60) % 2, -1, 1)
    edges = [np.arange(3e-9, 100e-9, 4e-9) + k * 0.2e-9 for k in range(20)]
    levels = sampled_levels(delay, crossings_at, directions, edges)
    found = decision_delay(crossings_at, directions, edges, levels, reach=0.3e-9)
    assert found == pytest.approx(delay, abs=6e-12)


def test_decision_delay_with_swapped_levels_fails():
    rng = np.random.default_rng(7)
    crossings_at = np.cumsum(rng.uniform(0.9e-9, 2.1e-9, 60))
    directions = np.where(np.arange(60) % 2, -1, 1)
    edges = [np.arange(3e-9, 100e-9, 4e-9) + k * 0.2e-9 for k in range(20)]
    levels = [[1 - level for level in clock] for clock in sampled_levels(40e-12, crossings_at, directions, edges)]
    with pytest.raises(ValueError):
        decision_delay(crossings_at, directions, edges, levels, reach=0.3e-9)


def test_decision_delay_of_too_few_or_ragged_inputs_fails():
    with pytest.raises(ValueError):
        decision_delay([1e-9], [1], [[1.02e-9]], [[1]], reach=0.3e-9)
    with pytest.raises(ValueError):
        decision_delay([1e-9, 2e-9], [1], [[1.02e-9]], [[1]], reach=0.3e-9)
    with pytest.raises(ValueError):
        decision_delay([1e-9, 2e-9], [1, -1], [[1.02e-9, 3e-9]], [[1]], reach=0.3e-9)


# decision time at the sampler

PERIOD = 4e-9


def sampler_clocks(count=20, cycles=10):
    return [np.arange(cycles) * PERIOD + 1e-9 + k * 0.2e-9 for k in range(count)]


def test_decision_time_is_the_longest_delay_of_any_sampler():
    clocks = sampler_clocks()
    outputs = [clock[1::2] + 50e-12 for clock in clocks]
    outputs[7] = clocks[7][[2, 5]] + [60e-12, 230e-12]
    worst, sampler = decision_time(clocks, outputs, PERIOD)
    assert worst == pytest.approx(230e-12, abs=1e-15)
    assert sampler == 7


@pytest.mark.parametrize("order", [(3, 12), (12, 3)])
def test_decision_time_picks_the_worst_in_either_order(order):
    clocks = sampler_clocks()
    outputs = [clock[1::2] + 50e-12 for clock in clocks]
    outputs[order[0]] = clocks[order[0]][[4]] + 120e-12
    outputs[order[1]] = clocks[order[1]][[4]] + 180e-12
    assert decision_time(clocks, outputs, PERIOD) == (pytest.approx(180e-12, abs=1e-15), order[1])


def test_changes_ahead_of_the_first_edge_are_left_out():
    clocks = sampler_clocks()
    outputs = [np.concatenate([[0.5e-9], clock[1::2] + 50e-12]) for clock in clocks]
    assert decision_time(clocks, outputs, PERIOD)[0] == pytest.approx(50e-12, abs=1e-15)


@pytest.mark.parametrize("damage", ["no clock", "no change", "late change", "fewer outputs", "unordered", "nan"])
def test_missing_or_garbled_decisions_fail(damage):
    clocks = sampler_clocks()
    outputs = [clock[1::2] + 50e-12 for clock in clocks]
    if damage == "no clock":
        clocks[4] = np.array([])
    elif damage == "no change":
        outputs = [np.array([]) for _ in clocks]
    elif damage == "late change":
        outputs[4] = np.append(outputs[4], clocks[4][-1] + 2.5e-9)
    elif damage == "fewer outputs":
        outputs = outputs[:-1]
    elif damage == "unordered":
        outputs[4] = outputs[4][::-1]
    else:
        outputs[4] = np.append(outputs[4], np.nan)
    with pytest.raises(ValueError):
        decision_time(clocks, outputs, PERIOD)


# retiming setup and hold at the capture edge

def retimed_bits(capture, setup, hold, count=20):
    """Change times of bits that settle `setup` before each capture edge and leave `hold` after it."""
    half = count // 2
    return ([capture - setup] * half) + ([capture + hold] * (count - half))


def test_capture_margins_of_a_known_window():
    capture = np.arange(10) * PERIOD + 5.2e-9
    assert capture_margins(capture, retimed_bits(capture, 1.1e-9, 0.9e-9), PERIOD) == (
        pytest.approx(1.1e-9, abs=1e-15), pytest.approx(0.9e-9, abs=1e-15))


@pytest.mark.parametrize("first_worse", [True, False])
def test_capture_margins_take_the_worst_edge_in_either_order(first_worse):
    capture = np.arange(10) * PERIOD + 5.2e-9
    changes = retimed_bits(capture, 1.1e-9, 0.9e-9)
    tight, loose = (2, 7) if first_worse else (7, 2)
    changes[3] = np.sort(np.append(changes[3], capture[tight] - 0.3e-9))
    changes[15] = np.sort(np.append(changes[15], capture[tight] + 0.2e-9))
    changes[4] = np.sort(np.append(changes[4], capture[loose] - 0.6e-9))
    changes[16] = np.sort(np.append(changes[16], capture[loose] + 0.5e-9))
    setup, hold = capture_margins(capture, changes, PERIOD)
    assert setup == pytest.approx(0.3e-9, abs=1e-15)
    assert hold == pytest.approx(0.2e-9, abs=1e-15)


def test_a_change_after_the_edge_is_hold_not_setup():
    capture = np.arange(10) * PERIOD + 5.2e-9
    changes = retimed_bits(capture, 1.1e-9, 0.9e-9)
    changes[0] = capture + 0.1e-9
    setup, hold = capture_margins(capture, changes, PERIOD)
    assert setup == pytest.approx(1.1e-9, abs=1e-15)
    assert hold == pytest.approx(0.1e-9, abs=1e-15)


@pytest.mark.parametrize("damage", ["no edge", "no bit", "no change", "unordered", "nan"])
def test_missing_or_garbled_capture_record_fails(damage):
    capture = np.arange(10) * PERIOD + 5.2e-9
    changes = retimed_bits(capture, 1.1e-9, 0.9e-9)
    if damage == "no edge":
        capture = np.array([])
    elif damage == "no bit":
        changes = []
    elif damage == "no change":
        changes = [np.array([]) for _ in changes]
    elif damage == "unordered":
        changes[5] = changes[5][::-1]
    else:
        changes[5] = np.append(changes[5], np.nan)
    with pytest.raises(ValueError):
        capture_margins(capture, changes, PERIOD)


# ring drift

def chirped_phases(start_hz, ppm_per_ns, stop=280e-9, count=20):
    """Rising edges of phases whose rate moves linearly by ppm_per_ns."""
    grid = np.linspace(0, stop, 2_000_001)
    rate = start_hz * (1 + ppm_per_ns * 1e-6 * grid * 1e9)
    cycles = np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(grid))])
    return [np.interp(np.arange(np.ceil(cycles[-1] - 1)) + k / count, cycles, grid) for k in range(count)]


@pytest.mark.parametrize("ppm_per_ns", [1.0, -1.0])
def test_drift_of_a_linear_chirp(ppm_per_ns):
    phases = chirped_phases(250e6, ppm_per_ns)
    # window centres 40 and 240 ns apart by 200 ns
    assert rate_drift_ppm(phases, 20e-9, 260e-9, 40e-9) == pytest.approx(200 * ppm_per_ns, abs=5)


def test_steady_ring_has_no_drift():
    phases = chirped_phases(250e6, 0.0)
    assert rate_drift_ppm(phases, 20e-9, 260e-9, 40e-9) == pytest.approx(0, abs=1)


@pytest.mark.parametrize("damage", ["short record", "empty phase", "unordered", "no phases"])
def test_missing_or_garbled_drift_input_fails(damage):
    phases = chirped_phases(250e6, 1.0)
    start, stop = 20e-9, 260e-9
    if damage == "short record":
        stop = 90e-9
    elif damage == "empty phase":
        phases[3] = phases[3][phases[3] < 100e-9]
    elif damage == "unordered":
        phases[3] = phases[3][::-1]
    else:
        phases = []
    with pytest.raises(ValueError):
        rate_drift_ppm(phases, start, stop, 40e-9)


# block currents

def test_mean_current_of_a_meter():
    times = np.linspace(0, 100e-9, 1001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 250e6 * times)
    assert supply_current(times, current, 20e-9, 100e-9) == pytest.approx(2e-3, rel=1e-3)


def test_current_counts_only_its_window():
    times = np.linspace(0, 100e-9, 1001)
    current = np.where(times < 50e-9, 5e-3, 1e-3)
    assert supply_current(times, current, 60e-9, 100e-9) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("damage", ["reversed meter", "no samples", "ragged", "nan"])
def test_missing_or_garbled_current_fails(damage):
    times = np.linspace(0, 100e-9, 1001)
    current = np.full(times.size, 2e-3)
    start, stop = 20e-9, 100e-9
    if damage == "reversed meter":
        current = -current
    elif damage == "no samples":
        start, stop = 200e-9, 300e-9
    elif damage == "ragged":
        current = current[:-1]
    else:
        current[500] = np.nan
    with pytest.raises(ValueError):
        supply_current(times, current, start, stop)
