from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb" / "tb_state_exits.sv"
MODULES = ("fine_phase", "downsampler", "watchdog", "prbs7_check", "elastic_fifo", "registers",
           "clock_gate")

# the data window has its edges on phase 2
DATA_PHASE = "00100"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("state_exits")
    program = compile_bench(build, BENCH, [ROOT / "rtl" / f"{name}.sv" for name in MODULES])

    def run(target):
        output = run_bench(program, f"+target={target}", timeout=120)
        assert output and output[-1] == "end", "testbench output is truncated"
        return [line.split()[1:] for line in output if line.startswith("trial")]

    return run


def not_one_hot(width):
    return [value for value in range(2 ** width) if bin(value).count("1") != 1]


@pytest.mark.parametrize("target", ["phase", "largest", "centre"])
def test_one_hot_positions_return_to_the_data_phase(bench, target):
    trials = bench(target)
    assert [int(forced) for forced, _, _ in trials] == not_one_hot(5)
    for forced, exit_cycle, phase in trials:
        assert 1 <= int(exit_cycle) <= 2, (forced, exit_cycle)
        assert phase == DATA_PHASE, (forced, phase)


def test_idle_count_returns_to_its_range(bench):
    """Above the limit of 16 the count falls back with data windows and wraps
    past 31 with idle ones."""
    trials = bench("idle_windows")
    assert [int(forced) for forced, _, _ in trials] == \
        list(range(17, 32)) + list(range(117, 132))
    for forced, exit_cycle, count in trials:
        forced, exit_cycle = int(forced), int(exit_cycle)
        assert exit_cycle > 0 and int(count) <= 16, (forced, exit_cycle)
        if forced < 100:
            assert exit_cycle <= 2 * (forced - 16) + 4, (forced, exit_cycle)


@pytest.mark.parametrize("target, count", [("segment_finish", 248), ("segment_words", 32)])
def test_checker_segment_locks_from_any_value(bench, target, count):
    """A clean stream locks within 60 words whatever the segment held."""
    trials = bench(target)
    assert len(trials) == count
    for forced, exit_cycle, valid in trials:
        assert 0 < int(exit_cycle) <= 60, (forced, exit_cycle)
        assert valid == "1", forced


def test_fifo_flags_a_fill_that_left_its_pointers(bench):
    trials = bench("fill")
    assert len(trials) == 63
    for forced, exit_cycle, fill, difference, error in trials:
        assert 1 <= int(exit_cycle) <= 3, (forced, exit_cycle)
        assert fill == difference == "32" and error == "0", forced


def test_handshake_resumes_from_any_value(bench):
    trials = bench("handshake")
    assert [int(forced) for forced, _, _ in trials] == list(range(256))
    for forced, exit_cycle, value in trials:
        assert exit_cycle == "1", (forced, value)
