import re
from pathlib import Path

import numpy as np
import pytest

from benches import farend
from benches.lane import BLOCKS, PROBES, SAMPLERS, lane_figures, read_lane, read_windows, read_words, sent_bits
from benches.spice import BenchError, log_trouble, rising_edges, subcircuits

SLICE = Path(__file__).resolve().parent.parent / "circuits" / "rx_slice.spice"


def test_rising_edges_of_a_sine():
    times = np.sort(np.random.default_rng(1).uniform(0, 40e-9, 20000))
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * 250e6 * times)
    edges = rising_edges(times, volts, 0.9, after=1e-9)
    assert np.allclose(edges, np.arange(1, 10) * 4e-9, atol=2e-12)


def test_rising_edges_ignore_falling_ones():
    times = np.linspace(0, 10e-9, 1001)
    volts = np.where(times < 5e-9, 1.8, 0.0)
    assert rising_edges(times, volts, 0.9).size == 0
    assert rising_edges(times, 1.8 - volts, 0.9) == pytest.approx([4.995e-9])


def test_words_are_read_in_arrival_order(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("1000 10000000\n9000 01100000\n")
    assert list(read_words(path)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("text", ["1000 1000000\n", "1000 1000000x\n", "1000\n", "a b c\n"])
def test_garbled_words_raise(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_words(path)


def test_missing_words_raise(tmp_path):
    with pytest.raises(BenchError):
        read_words(tmp_path / "words.txt")


def test_subcircuits_are_split_by_name():
    text = ".subckt a x y\nr1 x y 1\n.ends\n\n.SUBCKT B x\nc1 x 0 1f\n.ends b\n"
    blocks = subcircuits(text)
    assert sorted(blocks) == ["a", "b"]
    assert blocks["b"].endswith(".ends b")


def test_clean_log_passes():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 1015\n"
    assert log_trouble(log) is None


def test_source_stepping_completed_by_the_transient_operating_point_passes():
    log = "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n" \
          "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 10\n"
    assert log_trouble(log) is None


@pytest.mark.parametrize("after", ["", "Note: Transient op started\n", "Note: Transient op started\nError: op failed\n",
                                   "Note: Starting source stepping\nNote: Transient op finished successfully\n"])
def test_source_stepping_failure_without_a_transient_operating_point_fails(after):
    assert log_trouble(f"Note: Starting source stepping\nWarning: source stepping failed\n{after}") == \
        "Warning: source stepping failed"


@pytest.mark.parametrize("line", [
    "Warning: unknown subckt: xfoo a b nothing",
    "Error: no such vector v(ph0)",
    "doAnalyses: TRAN:  Timestep too small; time = 2.3e-08",
    "Fatal: Pclm = -0.001 is not positive",
])
def test_log_lines_that_void_a_run(line):
    assert log_trouble(f"Note: fine\n{line}\nNo. of Data Rows : 10\n") == line


@pytest.mark.parametrize("line", [
    "Warning: Eta0 = -0.0286127 is negative.",
    "Warning: Pdibl1 = -0.0121 is negative.",
    "Warning: Pdibl2 = -2.5e-05 is negative.",
    "Warning: A2 = 1.14778 is larger than 1. A2 is set to 1 and A1 is set to 0.",
])
def test_kit_parameter_warnings_pass(line):
    assert log_trouble(f"Note: fine\n{line}\nNo. of Data Rows : 10\n") is None


@pytest.mark.parametrize("line", [
    "Warning: Eta0 = -0.0286127 is negative. Model changed",
    "Warning: Nfactor = -0.5 is negative.",
    "Warning: A2 = 1.14778 is larger than 1.",
    "Warning: Eta0 = -0.0286127 is negative. Warning: unknown subckt",
])
def test_other_parameter_warnings_void_a_run(line):
    assert log_trouble(f"{line}\n") == line


def test_windows_are_counted_by_size(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("100 0 0\n200 2 8\n300 1 8\n400 0 9\n500 1 7\n600 1 8\n")
    assert read_windows(path) == {7: 1, 8: 3, 9: 1}


@pytest.mark.parametrize("text", ["100 2 10\n", "100 2\n", "100 x 8\n", "100 0 0\n", ""])
def test_garbled_or_empty_windows_raise(tmp_path, text):
    path = tmp_path / "windows.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_windows(path)


def test_missing_windows_raise(tmp_path):
    with pytest.raises(BenchError):
        read_windows(tmp_path / "windows.txt")


def test_record_columns_are_read_by_signal(tmp_path):
    times = np.array([0.0, 1e-12, 1e-12, 2e-12])
    data = np.arange(4 * len(PROBES), dtype=float).reshape(4, len(PROBES))
    path = tmp_path / "lane.txt"
    np.savetxt(path, np.column_stack([times, data]))
    record = read_lane(path)
    assert list(record["time"]) == [0.0, 1e-12, 2e-12]
    assert list(record["difference"]) == list(data[[0, 1, 3], 0])
    assert list(record["vctrl"]) == list(data[[0, 1, 3], PROBES.index("v(xslice.vctrl)")])
    assert list(record["current_ring"]) == list(data[[0, 1, 3], PROBES.index("i(v.xslice.vsupply_ring)")])
    assert list(record["phases"][19]) == list(data[[0, 1, 3], PROBES.index("v(xslice.ph19)")])
    assert list(record["decided"][0]) == list(data[[0, 1, 3], PROBES.index("v(xslice.q0)")])
    assert list(record["retimed"][7]) == list(data[[0, 1, 3], PROBES.index("v(s7)")])
    assert record["retimed"].shape == (SAMPLERS, 3)


def test_record_with_a_column_missing_raises(tmp_path):
    path = tmp_path / "lane.txt"
    np.savetxt(path, np.zeros((4, len(PROBES))))
    with pytest.raises(ValueError):
        read_lane(path)


def test_every_block_draws_through_its_own_meter():
    text = SLICE.read_text()
    meters = dict(re.findall(r"^vsupply_(\w+) vdd (\S+) 0$", text, re.MULTILINE))
    assert sorted(meters) == sorted(BLOCKS)
    assert meters == {block: f"vdd_{block}" for block in BLOCKS}
    supplies = {}
    for line in text.splitlines():
        if line.startswith("x"):
            *_, supply, ground, cell = line.split()
            assert ground == "vss"
            supplies.setdefault(cell, set()).add(supply)
    assert supplies.pop("sampler") == {"vdd_samplers"}
    # the term and the filter end in vss and have no supply port
    assert supplies.pop("term") == {"padn"}
    assert supplies.pop("filter") == {"vctrl"}
    assert supplies == {block: {f"vdd_{block}"} for block in ("ctle", "ring", "dac", "bias", "retimer")}


VDD = 1.8
PERIOD = 4e-9
EDGE = 20e-12


def toggling(times, changes):
    """A logic level that starts low and toggles at each change, with EDGE-long ramps."""
    points = [(times[0], 0.0)]
    level = 0.0
    for change in changes:
        points += [(change - EDGE / 2, level), (change + EDGE / 2, VDD - level)]
        level = VDD - level
    return np.interp(times, *zip(*points))


def clock(times, first_rise):
    rises = np.arange(first_rise, times[-1] - PERIOD, PERIOD)
    return toggling(times, np.sort(np.concatenate([rises, rises + PERIOD / 2]))), rises


def synthetic_record(stop=280e-9, ppm=300.0):
    """A lane record of an ideal 250 MHz ring, samplers deciding 80 ps after their edges (sampler 5
    once 150 ps), retimed bits settling 1.1 ns before ckl and leaving 0.9 ns after it, and steady currents."""
    times = np.arange(0, stop, 5e-12)
    record = {"time": times}
    phases, decided = [], []
    for k in range(SAMPLERS):
        wave, rises = clock(times, 1e-9 + k * 0.2e-9)
        phases.append(wave)
        delays = np.full(rises.size, 80e-12)
        if k == 5:
            delays[30] = 150e-12
        decided.append(toggling(times, rises + delays))
    record["phases"], record["decided"] = np.array(phases), np.array(decided)
    bank_a = np.arange(3.1e-9, stop - PERIOD, PERIOD)
    record["retimed"] = np.array([toggling(times, bank_a if k < 10 else bank_a + 2e-9) for k in range(SAMPLERS)])
    record["ckl"], _ = clock(times, 2.2e-9)
    currents = {"ctle": 2e-3, "samplers": 1e-3, "ring": 1.5e-3, "dac": 0.1e-3, "bias": 0.2e-3, "retimer": 0.3e-3}
    for block, current in currents.items():
        record[f"current_{block}"] = np.full(times.size, current)
    record["supply"] = np.full(times.size, -sum(currents.values()))
    record["sum"] = np.full(times.size, 2.4)
    record["vctrl"] = 0.9 + 0.05 * times / stop
    bits = sent_bits()
    ui = farend.unit_interval(ppm)
    bit_edges = 0.5e-9 + ui * np.arange(bits.size)
    levels = 0.4 * (2.0 * bits - 1)
    record["difference"] = np.interp(times, np.repeat(bit_edges, 2) + np.tile([-EDGE, EDGE], bits.size) / 2,
                                     np.repeat(levels, 2) * np.tile([0, 1], bits.size)
                                     + np.concatenate([[0], np.repeat(levels, 2)[:-1]]) * np.tile([1, 0], bits.size))
    return record, ui, bits, bit_edges


def test_figures_of_a_known_record():
    record, ui, bits, bit_edges = synthetic_record()
    figures = lane_figures(record, VDD, ui, bits, bit_edges)
    assert figures["ring_mhz"] == pytest.approx(250, rel=1e-6)
    assert figures["data_faster_ppm"] == pytest.approx(300, abs=1)
    assert figures["data_slower_ppm"] == pytest.approx(-300, abs=1)
    assert figures["decision_time_ps"] == pytest.approx(150, abs=0.1)
    assert figures["decision_time_sampler"] == 5
    assert figures["capture_setup_ps"] == pytest.approx(1100, abs=0.1)
    assert figures["capture_hold_ps"] == pytest.approx(900, abs=0.1)
    assert figures["ring_drift_ppm"] == pytest.approx(0, abs=1)
    assert figures["ctle_level_v"] == pytest.approx(1.2, abs=1e-9)
    # vctrl rises 50 mV over the record, and the windows' centres lie 196 ns apart
    assert figures["vctrl_drift_mv"] == pytest.approx(50 * 196 / 280, abs=0.1)
    assert figures["current_ctle_ma"] == pytest.approx(2.0, rel=1e-9)
    assert figures["current_retimer_ma"] == pytest.approx(0.3, rel=1e-9)
    assert figures["current_total_ma"] == pytest.approx(5.1, rel=1e-9)
    assert figures["energy_pj_per_bit"] == pytest.approx(5.1e-3 * VDD * 1e-9 * 1e12, rel=1e-6)
    assert figures["eye_height_mv"] == pytest.approx(800, abs=1)


def test_a_block_off_its_meter_fails():
    record, ui, bits, bit_edges = synthetic_record()
    record["supply"] = record["supply"] - 0.5e-3
    with pytest.raises(BenchError):
        lane_figures(record, VDD, ui, bits, bit_edges)
