from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
RESET, ACQUIRE, FAIL = 0, 1, 6
ACQUISITION, RING, ACQUIRE_TIME, RING_FAST = 1, 2, 5, 7


@pytest.fixture(scope="module")
def control(tmp_path_factory):
    build = tmp_path_factory.mktemp("ring_control")
    program = compile_bench(build, ROOT / "tests" / "tb" / "tb_ring_control.sv",
                            [ROOT / "rtl" / "ring_control.sv"])

    def run(rows):
        """rows of (heartbeat, done, failed, fast, restart); returns (state, cause,
        ring_reset, logic_rst_n, acquire_start, status_owned, ring_dead) a cycle"""
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
        output = run_bench(program, f"+stimulus={stimulus}")
        assert output and output[-1] == "end", "testbench output is truncated"
        result = []
        for line in output[:-1]:
            tag, state, cause, flags = line.split()
            assert tag == "step" and len(flags) == 5, line
            result.append((int(state), int(cause), *(flag == "1" for flag in flags)))
        assert len(result) == len(rows)
        return result

    return run


def alive(cycles, done=0, failed=0, fast=0):
    return [(cycle // 2 % 2, done, failed, fast, 0) for cycle in range(cycles)]


def test_search_then_release(control):
    """The enable's synchroniser and the 4-cycle pulse hold the ring in reset
    for 5 cycles, the search runs with the ckl logic in reset, and done
    releases it."""
    result = control(alive(10) + alive(8, done=1))
    assert all(row[0] == RESET and row[2] and not row[3] for row in result[:5])
    assert all(row[0] == ACQUIRE and not row[2] and not row[3] and row[4] for row in result[5:10])
    released = result[10:]
    assert all(row[3] and row[4] for row in released)
    # the status stays with the reference domain for the hand-over cycles
    assert [row[5] for row in released] == [True] * 3 + [False] * 5
    assert all(row[:2] == (ACQUIRE, 0) for row in released[:3])


@pytest.mark.parametrize("rows, cause", [
    (alive(10) + alive(4, failed=1), ACQUISITION),
    (alive(60), ACQUIRE_TIME),
    (alive(10, done=1) + alive(6, done=1, fast=1), RING_FAST),
    (alive(10, done=1) + [(0, 1, 0, 0, 0)] * 12, RING),
    ([(0, 0, 0, 0, 0)] * 20, RING),
], ids=["acquisition", "time_out", "ring_fast", "ring_stops", "dead_ring"])
def test_failures_hold_the_logic_in_reset(control, rows, cause):
    final = control(rows)[-1]
    assert final[:2] == (FAIL, cause)
    assert not final[3] and not final[4] and final[5]
    assert final[6] == (cause == RING)


def test_restart_after_failure(control):
    rows = alive(10) + alive(4, failed=1) + [(0, 0, 0, 0, 1)] + alive(3)
    result = control(rows)
    assert result[13][:2] == (FAIL, ACQUISITION)
    assert any(row[:2] == (RESET, 0) and row[2] for row in result[14:])
