from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fine_phase.sv"
BENCH = ROOT / "tests" / "tb" / "tb_fine_phase.sv"
CASES = ROOT / "tests" / "cases" / "fine_phase.txt"


def read_cases():
    cases = []
    for number, line in enumerate(CASES.read_text().splitlines(), 1):
        line = line.split("#")[0].split()
        if not line:
            continue
        if len(line) == 7:
            previous, *counts, expected = (int(field) for field in line)
            cases.append({"line": number, "previous": previous, "counts": counts,
                          "samples": None, "expected": expected})
        elif len(line) == 3 and len(line[1]) == 41 and set(line[1]) <= {"0", "1"}:
            cases.append({"line": number, "previous": int(line[0]), "counts": None,
                          "samples": [int(c) for c in line[1]], "expected": int(line[2])})
        else:
            raise ValueError(f"{CASES.name}:{number}: malformed case")
    return cases


def window_from_transitions(last, transitions):
    samples = []
    for flip in transitions:
        last ^= flip
        samples.append(last)
    return samples


def counts_of(last, samples):
    counts = [0] * 5
    for j, sample in enumerate(samples):
        counts[j % 5] += sample ^ last
        last = sample
    return counts


def build_stream(cases):
    """Each case is a setup window whose transitions sit at one phase only,
    which sets the previous phase from any frame, followed by the case window."""
    windows, checks = [], []
    last = 0
    for case in cases:
        if case["samples"] is not None:
            wanted_last = case["samples"][0]
        else:
            wanted_last = None

        flips = [0] * 40
        positions = [j for j in range(40) if j % 5 == case["previous"]]
        count = 8
        if wanted_last is not None and wanted_last != last:
            count = 7
        for j in positions[:count]:
            flips[j] = 1
        setup = window_from_transitions(last, flips)
        assert counts_of(last, setup)[case["previous"]] == count
        windows.append(setup)
        checks.append((len(windows) - 1, case["previous"], None))
        last = setup[-1]

        if case["samples"] is not None:
            assert last == case["samples"][0]
            window = case["samples"][1:]
        else:
            flips = [0] * 40
            for phase, count in enumerate(case["counts"]):
                for j in [j for j in range(40) if j % 5 == phase][:count]:
                    flips[j] = 1
            window = window_from_transitions(last, flips)
            assert counts_of(last, window) == case["counts"]
        windows.append(window)
        checks.append((len(windows) - 1, case["expected"], case))
        last = window[-1]
    return windows, checks


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    build = tmp_path_factory.mktemp("fine_phase")
    program = compile_bench(build, BENCH, [RTL, ROOT / "rtl" / "clock_gate.sv"])

    def run(windows):
        stimulus = build / "windows.txt"
        stimulus.write_text("".join(
            f"{sum(bit << j for j, bit in enumerate(window)):010x}\n" for window in windows))
        lines = run_bench(program, f"+stimulus={stimulus}")
        assert lines and lines[-1] == "end", "testbench output is truncated"
        phases = []
        for line in lines:
            if line.startswith("phase "):
                onehot = line.split()[1]
                assert len(onehot) == 5 and onehot.count("1") == 1, f"bad phase {onehot}"
                phases.append(4 - onehot.index("1"))
        assert len(phases) == len(windows) + 3, "missing phase lines"
        return phases

    return run


def test_case_file_is_consistent():
    cases = read_cases()
    assert len(cases) >= 30
    for case in cases:
        assert 0 <= case["previous"] < 5 and 0 <= case["expected"] < 5
        if case["counts"] is not None:
            assert all(0 <= count <= 8 for count in case["counts"])


def test_cases(simulator):
    cases = read_cases()
    windows, checks = build_stream(cases)
    phases = simulator(windows)

    # a window's phase is out two cycles after its counts are registered
    misses = []
    for index, expected, case in checks:
        got = phases[index + 2]
        if got != expected:
            where = f"line {case['line']}" if case else f"setup before window {index + 1}"
            misses.append(f"{where}: expected {expected}, got {got}")
    assert not misses, "\n".join(misses)


def test_boundary_never_gives_the_far_phase(simulator):
    """T4 = T0 = 3 must give 4 or 0 from every previous phase that can track it."""
    cases = [{"line": 0, "previous": previous, "counts": [3, 0, 0, 0, 3],
              "samples": None, "expected": None} for previous in (3, 4, 0, 1)]
    windows, checks = build_stream(cases)
    phases = simulator(windows)
    for index, expected, case in checks:
        if case is not None:
            assert phases[index + 2] in (4, 0), f"previous {case['previous']}: {phases[index + 2]}"


def test_quiet_windows_hold_every_phase(simulator):
    for previous in range(5):
        cases = [{"line": 0, "previous": previous, "counts": [0] * 5,
                  "samples": None, "expected": previous}]
        windows, checks = build_stream(cases)
        windows += [[windows[-1][-1]] * 40] * 3
        phases = simulator(windows)
        assert phases[2:] == [previous] * (len(phases) - 2)


def test_first_window_ignores_the_reset_phase(simulator):
    """The reset phase is 0, and edges at phases 2 and 3 sit opposite it."""
    first = window_from_transitions(0, [1 if j % 5 in (2, 3) and j < 30 else 0
                                        for j in range(40)])
    assert counts_of(0, first) == [0, 0, 6, 6, 0]
    phases = simulator([first])
    assert phases[:2] == [0, 0] and phases[2] in (2, 3)
