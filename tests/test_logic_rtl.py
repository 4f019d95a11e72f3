from pathlib import Path

import numpy as np
import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent


def simulator(tmp_path_factory, name, module):
    build = tmp_path_factory.mktemp(name)
    program = compile_bench(build, ROOT / "tests" / "tb" / f"tb_{module}.sv",
                            [ROOT / "rtl" / f"{module}.sv"])

    def run(lines):
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(f"{line}\n" for line in lines))
        output = run_bench(program, f"+stimulus={stimulus}")
        assert output and output[-1] == "end", "testbench output is truncated"
        return output[:-1]

    return run


# loop_dac

@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    run = simulator(tmp_path_factory, "loop_dac", "loop_dac")

    def cycles(rows):
        """rows of (load, load_code, track, fold, follow, shift, fill)"""
        output = run([" ".join(str(value) for value in row) for row in rows])
        assert len(output) == 2 * len(rows), "missing output lines"
        corrections, codes = [], []
        for before, after in zip(output[::2], output[1::2]):
            tag, correction = before.split()
            assert tag == "correction", before
            tag, code, base = after.split()
            assert tag == "code", after
            corrections.append(int(correction))
            codes.append((int(code), int(base)))
        return corrections, codes

    return cycles


def rounded(fill, shift):
    return (fill - 32 + (1 << shift >> 1)) >> shift


@pytest.mark.parametrize("shift", [3, 1, 0])
def test_loop_rounds_to_nearest(loop, shift):
    rows = [(1, 16, 0, 0, 0, shift, 32)] + [(0, 0, 1, 0, 0, shift, fill) for fill in range(64)]
    corrections, codes = loop(rows)
    for fill, correction, (code, base) in zip(range(64), corrections[1:], codes[1:]):
        assert correction == rounded(fill, shift), f"fill {fill}"
        assert code == min(max(16 + rounded(fill, shift), 0), 31) and base == 16


def test_loop_rounding_at_shift_three():
    assert [rounded(fill, 3) for fill in (0, 27, 28, 35, 36, 63)] == [-4, -1, 0, 0, 1, 4]


@pytest.mark.parametrize("base, fill, code", [(30, 63, 31), (1, 0, 0)])
def test_loop_clamps(loop, base, fill, code):
    _, codes = loop([(1, base, 0, 0, 0, 3, 32), (0, 0, 1, 0, 0, 3, fill)])
    assert codes[-1] == (code, base)


def test_fold_keeps_the_code(loop):
    rows = [(1, 16, 0, 0, 0, 3, 32), (0, 0, 1, 0, 0, 3, 44), (0, 0, 1, 1, 0, 3, 44),
            (0, 0, 1, 0, 0, 3, 32)]
    _, codes = loop(rows)
    assert codes[1:] == [(18, 16), (18, 18), (18, 18)]


@pytest.mark.parametrize("fill, base", [(40, 17), (24, 15), (36, 16)])
def test_base_follows_the_average(loop, fill, base):
    """The bench's spread period is 16 cycles; a correction of +1 or -1 held for
    a period steps the base code, one of +1 for half the period does not."""
    track = [(1, 16, 0, 0, 0, 3, 32)]
    if fill == 36:
        track += [(0, 0, 1, 0, 1, 3, 36 if cycle % 2 else 32) for cycle in range(17)]
    else:
        track += [(0, 0, 1, 0, 1, 3, fill) for _ in range(17)]
    _, codes = loop(track + [(0, 0, 1, 0, 0, 3, 32)])
    assert codes[-1][1] == base


# watchdog

def ring_cycle(lengths, first=0):
    samples, value = [], first
    for length in lengths:
        samples += [value] * length
        value ^= 1
    assert len(samples) == 20
    return samples


def window_hex(early, late):
    return f"{sum(bit << k for k, bit in enumerate(early + late)):010x}"


VALID = ring_cycle([5, 5, 5, 5])
JITTERED = ring_cycle([5, 4, 1, 5, 5])
EDGES = ring_cycle([1, 5, 5, 5, 4])
IDLE = [int(c) for c in "00011110110110001111"]
TWO_SHORT = ring_cycle([6, 1, 1, 7, 5])
ZEROS = [0] * 20


@pytest.fixture(scope="module")
def watchdog(tmp_path_factory):
    run = simulator(tmp_path_factory, "watchdog", "watchdog")

    def expiry(windows, enable=1):
        output = run([f"{enable} {window_hex(*window)}" for window in windows])
        assert len(output) == len(windows) and all(line.split()[0] == "expired" for line in output)
        flags = [line.split()[1] for line in output]
        assert set(flags) <= {"0", "1"}, flags
        return flags.index("1") + 1 if "1" in flags else None

    return expiry


@pytest.mark.parametrize("cycle", [ZEROS, [1] * 20, IDLE, TWO_SHORT], ids=["zeros", "ones", "idle", "two_short"])
def test_idle_expires_after_32_ring_cycles(watchdog, cycle):
    assert watchdog([(cycle, cycle)] * 40) == 16


@pytest.mark.parametrize("cycle", [VALID, JITTERED, EDGES], ids=["valid", "one_short", "edge_runs"])
def test_data_never_expires(watchdog, cycle):
    assert watchdog([(cycle, cycle)] * 40) is None


@pytest.mark.parametrize("window", [(IDLE, VALID), (VALID, IDLE)], ids=["late_valid", "early_valid"])
def test_half_valid_window_is_not_idle(watchdog, window):
    assert watchdog([window] * 40) is None


def test_one_valid_window_restarts_the_count(watchdog):
    windows = [(IDLE, IDLE)] * 15 + [(VALID, VALID)] + [(IDLE, IDLE)] * 16
    assert watchdog(windows) == 32


def test_disabled_watchdog_never_expires(watchdog):
    assert watchdog([(ZEROS, ZEROS)] * 40, enable=0) is None


# elastic_fifo

@pytest.fixture(scope="module")
def fifo(tmp_path_factory):
    run = simulator(tmp_path_factory, "elastic_fifo", "elastic_fifo")

    def cycles(rows):
        """rows of (bit count, bits earliest first, re-centre)"""
        lines = [f"{count} {''.join(str(bit) for bit in reversed(bits)).rjust(9, '0')} {recentre}"
                 for count, bits, recentre in rows]
        output = run(lines)
        assert len(output) == len(rows), "missing output lines"
        result = []
        for line in output:
            tag, valid, word, fill, overflow, underflow = line.split()
            assert tag == "out" and len(word) == 8, line
            result.append({"valid": valid == "1", "bits": [int(c) for c in reversed(word)],
                           "fill": int(fill), "overflow": overflow == "1",
                           "underflow": underflow == "1"})
        return result

    return cycles


def stream(counts, seed=3):
    bits = np.random.default_rng(seed).integers(0, 2, sum(counts))
    rows, start = [], 0
    for count in counts:
        rows.append((count, list(bits[start:start + count]), 0))
        start += count
    return rows, [int(bit) for bit in bits]


def words_in_order(result, written):
    """Every valid word must be the next eight written bits after the previous
    word, except across a re-centre."""
    text = "".join(str(bit) for bit in written)
    position = 0
    for cycle in result:
        if cycle["valid"]:
            word = "".join(str(bit) for bit in cycle["bits"])
            found = text.find(word, position)
            assert found >= 0, "a word that was never written"
            position = found + 8
    return position


def test_fifo_centres_at_32(fifo):
    rows, written = stream([8] * 30)
    result = fifo(rows)
    assert result[-1]["fill"] == 32
    assert not any(cycle["overflow"] or cycle["underflow"] for cycle in result)
    assert words_in_order(result, written) > 8 * 20


@pytest.mark.parametrize("count, flag", [(9, "overflow"), (7, "underflow")])
def test_fifo_error_is_held_until_recentre(fifo, count, flag):
    rows, written = stream([8] * 5 + [count] * 40 + [8] * 4)
    rows += [(8, [0] * 8, 1)] + [(8, [1, 0, 1, 1, 0, 0, 1, 0], 0)] * 6
    result = fifo(rows)

    first = next(index for index, cycle in enumerate(result) if cycle[flag])
    held = result[first:45 + 4]
    assert all(cycle[flag] for cycle in held), "the flag must hold"
    assert len({cycle["fill"] for cycle in held}) == 1, "the pointers must hold"
    assert not any(cycle["valid"] for cycle in held[1:])
    if flag == "overflow":
        assert result[first - 1]["fill"] > 55
    else:
        assert result[first - 1]["fill"] < 8

    after = result[45 + 4:]
    assert not any(cycle["overflow"] or cycle["underflow"] for cycle in after)
    assert [cycle["fill"] for cycle in after] == [32] * len(after)
    assert all(cycle["valid"] for cycle in after[1:])


# training

RESET, ACQUIRE, TRACK, CENTRE, PRBS_LOCK, LOCKED, FAIL = range(7)


@pytest.fixture(scope="module")
def training(tmp_path_factory):
    run = simulator(tmp_path_factory, "training", "training")

    def cycles(rows):
        """rows of (acquire done, acquire failed, overflow, PRBS lock, idle)"""
        output = run([" ".join(str(value) for value in row) for row in rows])
        assert len(output) == len(rows), "missing output lines"
        result = []
        for line in output:
            tag, state, cause, events, controls = line.split()
            assert tag == "state" and len(controls) == 3, line
            result.append((int(state), int(cause), int(events), controls))
        return result

    return cycles


def to_locked():
    """Reset for 16 cycles, acquisition done after 3, then TRACK, CENTRE and PRBS_LOCK."""
    return [(0, 0, 0, 0, 0)] * 18 + [(1, 0, 0, 0, 0)] * 14 + [(1, 0, 0, 1, 0)] * 3


def test_training_reaches_locked(training):
    result = training(to_locked())
    states = [state for state, *_ in result]
    assert states[-1] == LOCKED
    visited = [state for index, state in enumerate(states) if index == 0 or states[index - 1] != state]
    assert visited == [RESET, ACQUIRE, TRACK, CENTRE, PRBS_LOCK, LOCKED]

    # TRACK re-centres on its first cycle, CENTRE folds and re-centres on its first
    first_track = states.index(TRACK)
    first_centre = states.index(CENTRE)
    assert result[first_track][3] == "100"
    assert result[first_centre][3] == "111"


@pytest.mark.parametrize("gaps, cause", [((10, 10), 4), ((10, 70), 0), ((70, 10), 0)],
                         ids=["three_in_a_period", "late_third", "late_second"])
def test_three_fifo_errors_in_a_period_fail(training, gaps, cause):
    rows = to_locked() + [(1, 0, 0, 1, 0)] * 4
    for gap in (0,) + gaps:
        rows += [(1, 0, 0, 1, 0)] * gap + [(1, 0, 1, 1, 0)]
    rows += [(1, 0, 0, 1, 0)] * 10
    result = training(rows)
    state, final_cause, events, _ = result[-1]
    assert events == 3
    assert (state, final_cause) == ((FAIL, 4) if cause else (LOCKED, 0))


def test_idle_fails_after_acquire_only(training):
    rows = [(0, 0, 0, 0, 0)] * 18 + [(0, 0, 0, 0, 1)] * 10
    assert training(rows)[-1][:2] == (ACQUIRE, 0)
    rows = to_locked() + [(1, 0, 0, 1, 1)] * 2
    assert training(rows)[-1][:2] == (FAIL, 3)


def test_acquisition_and_lock_failures(training):
    rows = [(0, 0, 0, 0, 0)] * 18 + [(0, 1, 0, 0, 0)] * 2
    assert training(rows)[-1][:2] == (FAIL, 1)
    rows = [(0, 0, 0, 0, 0)] * 18 + [(1, 0, 0, 0, 0)] * 100
    assert training(rows)[-1][:2] == (FAIL, 6)
    rows = [(0, 0, 0, 0, 0)] * 230
    assert training(rows)[-1][:2] == (FAIL, 5)


def test_idle_line_draws_expire(tmp_path_factory):
    """An idle line reads each sampler's own offset plus a little noise. Over 100
    seeded draws of the 20 offsets (noise a tenth of the offset spread), nearly
    every draw must expire within 40 windows."""
    run = simulator(tmp_path_factory, "watchdog_draws", "watchdog")
    generator = np.random.default_rng(19)
    lines, draws = [], 100
    for _ in range(draws):
        offsets = generator.normal(0.0, 1.0, 20)
        lines.append(f"0 {0:010x}")
        for _ in range(40):
            early, late = ((offsets + generator.normal(0.0, 0.1, 20) > 0).astype(int).tolist()
                           for _ in range(2))
            lines.append(f"1 {window_hex(early, late)}")
    output = run(lines)
    assert len(output) == len(lines)
    flags = [line.split()[1] for line in output]
    expired = sum("1" in flags[41 * draw:41 * (draw + 1)] for draw in range(draws))
    assert expired >= 95, f"{expired} of {draws} draws expired"
