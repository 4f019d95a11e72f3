from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "downsampler.sv"
BENCH = ROOT / "tests" / "tb" / "tb_downsampler.sv"
CASES = ROOT / "tests" / "cases" / "downsampler.txt"


def read_cases():
    cases = {}
    for number, line in enumerate(CASES.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        old, new, gap, count, *picks = (int(field) for field in fields)
        if count != len(picks) or (old, new) in cases:
            raise ValueError(f"{CASES.name}:{number}: malformed or repeated case")
        cases[(old, new)] = {"gap": gap, "picks": picks}
    return cases


def pair_sequence():
    """Pick positions in which every ordered pair follows once (de Bruijn, order 2)."""
    sequence, used = [0], set()
    while len(used) < 25:
        for step in range(4, -1, -1):
            pair = (sequence[-1], step)
            if pair not in used:
                used.add(pair)
                sequence.append(step)
                break
        else:
            raise AssertionError("no Euler path")
    return sequence


def phase_of(centre):
    return (centre - 2) % 5


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    build = tmp_path_factory.mktemp("downsampler")
    program = compile_bench(build, BENCH, [RTL])

    def run(lines):
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(
            f"{valid} {1 << phase_of(centre):05b} {window:010x}\n"
            for valid, centre, window in lines))
        output = run_bench(program, f"+stimulus={stimulus}")
        assert output and output[-1] == "end", "testbench output is truncated"
        picks = []
        for line in output[:-1]:
            tag, count, bits = line.split()
            assert tag == "pick" and len(bits) == 9 and set(bits) <= {"0", "1"}, line
            count = int(count)
            assert count in (0, 7, 8, 9), line
            picks.append([int(bit) for bit in reversed(bits)][:count])
        assert len(picks) == len(lines), "missing output lines"
        return picks

    return run


def test_case_file_follows_the_gap_rule():
    cases = read_cases()
    assert sorted(cases) == [(old, new) for old in range(5) for new in range(5)]
    for (old, new), case in cases.items():
        assert case["gap"] == 5 + new - old
        picks = case["picks"]
        assert picks[-7:] == [new + 5 * m for m in range(1, 8)]
        if case["gap"] <= 2:
            assert len(picks) == 7
        elif case["gap"] >= 8:
            assert picks[:2] == [old, new]
        else:
            assert picks[:1] == [new] and len(picks) == 8

        # the first pick lies 3 to 7 samples after the previous window's last one
        assert 3 <= picks[0] - (old + 35 - 40) <= 7
        assert all(3 <= later - earlier <= 7 for earlier, later in zip(picks, picks[1:]))


def test_every_pair_against_the_cases(simulator):
    cases = read_cases()
    sequence = pair_sequence()
    assert len(sequence) == 26

    # six windows tell every picked sample's position by its bits
    planes = [sum(((position >> plane) & 1) << position for position in range(40))
              for plane in range(6)]
    lines = [(0, sequence[0], planes[0])]
    for plane in planes:
        lines += [(1, centre, plane) for centre in sequence]
    picks = simulator(lines)

    assert picks[0] == [], "an invalid window must write nothing"
    blocks = [picks[1 + 26 * plane:1 + 26 * (plane + 1)] for plane in range(6)]

    # the first valid window after reset has no previous pick, so it gives 8 bits
    assert blocks[0][0] == [((sequence[0] + 5 * m) >> 0) & 1 for m in range(8)]

    positions = [None]
    for index in range(1, 26):
        counts = {len(block[index]) for block in blocks}
        assert len(counts) == 1, f"count differs between planes at step {index}"
        positions.append([sum(blocks[plane][index][m] << plane for plane in range(6))
                          for m in range(counts.pop())])

    misses = []
    for index in range(1, 26):
        pair = (sequence[index - 1], sequence[index])
        if positions[index] != cases[pair]["picks"]:
            misses.append(f"c_old {pair[0]}, c_new {pair[1]}: expected "
                          f"{cases[pair]['picks']}, got {positions[index]}")
    assert not misses, "\n".join(misses)

    # the plane blocks follow each other, so their seams are pairs as well
    for plane in range(1, 6):
        pair = (sequence[-1], sequence[0])
        first = blocks[plane][0]
        expected = [((position >> plane) & 1) for position in cases[pair]["picks"]]
        assert first == expected, f"seam before plane {plane}"
