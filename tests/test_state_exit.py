from pathlib import Path

import pytest

from benches.logic import rtl_sources
from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
TRACK, CENTRE, PRBS_LOCK, LOCKED, FAIL = range(2, 7)
UNUSED = [0, 1, 7]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("state_exit")
    program = compile_bench(build, ROOT / "tests" / "tb" / "tb_state_exit.sv", rtl_sources())

    def run(value):
        output = run_bench(program, f"+value={value}")
        assert output and output[-1] == "end", "testbench output is truncated"
        widths = {}
        states = []
        for line in output[:-1]:
            fields = line.split()
            if fields[0] == "state":
                states.append((int(fields[1]), int(fields[2])))
            else:
                widths[f"{fields[0]} {fields[1]}"] = (int(fields[2]), int(fields[3]))
        return widths, states

    return run


@pytest.mark.parametrize("value", UNUSED)
def test_unused_training_state_exits(bench, value):
    """An unused value goes to TRACK on the next cycle, and training goes on
    from there to LOCKED with the checker locked."""
    _, states = bench(value)
    assert states[0] == (value, 0)
    assert states[1] == (TRACK, 0)
    visited = [state for index, (state, _) in enumerate(states) if index == 0 or states[index - 1][0] != state]
    assert visited == [value, TRACK, CENTRE, PRBS_LOCK, LOCKED]


def test_used_training_state_holds(bench):
    _, states = bench(LOCKED)
    assert states == [(LOCKED, 0)] * len(states)


def test_other_state_registers_use_every_value(bench):
    widths, _ = bench(LOCKED)
    assert set(widths) == {"freq_acq step", "freq_acq phase", "ring_control step"}
    for name, (width, states) in widths.items():
        assert states == 1 << width, name
