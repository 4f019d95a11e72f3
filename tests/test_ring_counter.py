from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    build = tmp_path_factory.mktemp("ring_counter")
    program = compile_bench(build, ROOT / "tests" / "tb" / "tb_ring_counter.sv",
                            [ROOT / "rtl" / "ring_counter.sv", ROOT / "rtl" / "clock_gate.sv"])

    def run(half_period_ns, requests, interval):
        output = run_bench(program, f"+half_period={half_period_ns}", f"+requests={requests}",
                           f"+interval={interval}")
        assert output and output[-1] == "end", "testbench output is truncated"
        rows = [line.split() for line in output[:-1]]
        assert all(row[0] == "snapshot" and len(row) == 4 for row in rows)
        return [tuple(int(value) for value in row[1:]) for row in rows]

    return run


@pytest.mark.parametrize("half_period_ns", [0.75, 1.6, 5.0], ids=["667MHz", "312MHz", "100MHz"])
def test_snapshots_count_every_edge(counter, half_period_ns):
    """Over windows of 128 reference cycles the counts wrap past 8191 at the
    fastest rate, and each difference equals the ckl edges between the two
    edges that took the snapshots."""
    rows = counter(half_period_ns, 20, 128)
    differences = [(later[0] - earlier[0]) % 8192 for earlier, later in zip(rows, rows[1:])]
    edges = [later[1] - earlier[1] for earlier, later in zip(rows, rows[1:])]
    assert differences == edges
    assert min(edges) >= round(128 * 40 / (2 * half_period_ns)) - 4
    if half_period_ns < 1:
        assert any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:]))


def test_heartbeat_is_ckl_divided_by_64(counter):
    rows = counter(2.0, 4, 64)
    changes = rows[-1][2] - rows[0][2]
    edges = rows[-1][1] - rows[0][1]
    assert abs(changes - edges / 32) <= 1
