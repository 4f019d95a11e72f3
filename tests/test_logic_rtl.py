from pathlib import Path

import numpy as np
import pytest

from benches.farend import prbs7
from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent


def simulator(tmp_path_factory, name, module):
    build = tmp_path_factory.mktemp(name)
    program = compile_bench(build, ROOT / "tests" / "tb" / f"tb_{module}.sv",
                            [ROOT / "rtl" / f"{module}.sv", ROOT / "rtl" / "clock_gate.sv"])

    def run(lines):
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(f"{line}\n" for line in lines))
        output = run_bench(program, f"+stimulus={stimulus}")
        assert output and output[-1] == "end", "testbench output is truncated"
        return output[:-1]

    return run


# loop_dac

# the codes follow the inputs two cycles later than a single register would,
# because the fill and its rounded correction are registered before the clamp
LOOP_PIPELINE = 2


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    run = simulator(tmp_path_factory, "loop_dac", "loop_dac")

    def cycles(rows):
        """rows of (load, load_code, track, fold, follow, shift, fill), and hold
        when given; the codes are returned aligned with the row that made them"""
        lines = [" ".join(str(value) for value in (tuple(row) + (0,))[:8]) for row in rows]
        lines += lines[-1:] * LOOP_PIPELINE
        output = run(lines)
        assert len(output) == 2 * len(lines), "missing output lines"
        corrections, codes = [], []
        for before, after in zip(output[::2], output[1::2]):
            tag, correction = before.split()
            assert tag == "correction", before
            tag, code, base = after.split()
            assert tag == "code", after
            corrections.append(int(correction))
            codes.append((int(code), int(base)))
        assert codes[:LOOP_PIPELINE] == [(16, 16)] * LOOP_PIPELINE, "codes left reset early"
        return corrections[:len(rows)], codes[LOOP_PIPELINE:]

    return cycles


def rounded(fill, shift):
    return (fill - 32 + (1 << shift >> 1)) >> shift


@pytest.mark.parametrize("shift", [3, 1, 0])
def test_loop_rounds_to_nearest(loop, shift):
    rows = [(1, 16, 0, 0, 0, shift, 32)] + [(0, 0, 1, 0, 0, shift, fill) for fill in range(64)]
    corrections, codes = loop(rows)
    for fill, correction, (code, base) in zip(range(64), corrections[1:], codes[1:]):
        assert correction == rounded(fill, shift), f"fill {fill}"
        assert code == 16 + min(max(rounded(fill, shift), -3), 3) and base == 16


def test_loop_rounding_at_shift_three():
    assert [rounded(fill, 3) for fill in (0, 27, 28, 35, 36, 63)] == [-4, -1, 0, 0, 1, 4]


@pytest.mark.parametrize("base, fill, code", [(30, 63, 31), (1, 0, 0)])
def test_loop_clamps(loop, base, fill, code):
    _, codes = loop([(1, base, 0, 0, 0, 3, 32), (0, 0, 1, 0, 0, 3, fill)])
    assert codes[-1] == (code, base)


@pytest.mark.parametrize("fill, code", [(40, 19), (35, 19), (34, 18), (20, 13), (29, 13), (30, 14)])
def test_correction_clamped_around_the_base(loop, fill, code):
    """At shift 0 the correction is the fill error itself, and the DAC code
    stays within three codes of the base code either way."""
    _, codes = loop([(1, 16, 0, 0, 0, 0, 32), (0, 0, 1, 0, 0, 0, fill)])
    assert codes[-1] == (code, 16)


def test_fold_takes_the_clamped_code(loop):
    rows = [(1, 16, 0, 0, 0, 0, 32), (0, 0, 1, 0, 0, 0, 44), (0, 0, 1, 1, 0, 0, 44),
            (0, 0, 1, 0, 0, 0, 32)]
    _, codes = loop(rows)
    assert codes[1:] == [(19, 16), (19, 19), (19, 19)]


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


@pytest.mark.parametrize("held", [range(4, 12), range(0, 40)], ids=["part", "whole"])
def test_base_holds_while_the_watchdog_counts(loop, held):
    """Held cycles neither add to the average nor end its period, so a +1
    correction steps the base code on the 16th cycle that is not held."""
    rows = [(1, 16, 0, 0, 0, 3, 32, 0)]
    rows += [(0, 0, 1, 0, 1, 3, 40, int(cycle in held)) for cycle in range(40)]
    _, codes = loop(rows)
    bases = [base for _, base in codes[1:]]
    if len(held) == 40:
        assert bases == [16] * 40
    else:
        assert bases[:15 + len(held)] == [16] * (15 + len(held))
        assert bases[15 + len(held)] == 17


# watchdog

def ring_cycle(lengths, first=0):
    samples, value = [], first
    for length in lengths:
        samples += [value] * length
        value ^= 1
    assert len(samples) == 20
    return samples


def window_hex(samples):
    return f"{sum(bit << k for k, bit in enumerate(samples)):010x}"


def counts_of(samples, last):
    """The detector's transition counts, phase 0 in the low four bits."""
    counts = [0] * 5
    for k, bit in enumerate(samples):
        counts[k % 5] += bit != (samples[k - 1] if k else last)
    return counts


def counts_hex(counts):
    return f"{sum(count << 4 * phase for phase, count in enumerate(counts)):05x}"


VALID = ring_cycle([5, 5, 5, 5])
JITTERED = ring_cycle([5, 4, 1, 5, 5])
EDGES = ring_cycle([1, 5, 5, 5, 4])
IDLE = [int(c) for c in "00011110110110001111"]
ZEROS = [0] * 20
OFFSETS = [int(c) for c in "00111000011100011100"]
DISSENTER = [int(c) for c in "00000001000000000000"]
PICKS = ("0b10110010", 8)
LATENCY = 4


def window(samples, counts=None, picks=PICKS):
    """A window and what the detector and the picker make of it; counts=None
    takes them from the samples, the previous window's last sample included."""
    return {"samples": samples, "counts": counts, "picks": picks}


@pytest.fixture(scope="module")
def watchdog(tmp_path_factory):
    run = simulator(tmp_path_factory, "watchdog", "watchdog")

    def trace(windows, enable=1):
        lines, last = [], 0
        for item in windows:
            samples = item["samples"]
            counts = item["counts"] if item["counts"] is not None else counts_of(samples, last)
            bits, number = item["picks"]
            lines.append(f"{enable} {window_hex(samples)} {counts_hex(counts)} "
                         f"{int(bits, 0):03x} {number}")
            last = samples[-1]
        output = run(lines)
        assert len(output) == len(windows) and all(line.split()[0] == "watch" for line in output)
        rows = [line.split()[1:] for line in output]
        assert all(len(row) == 3 and {row[0], row[1]} <= {"0", "1"} for row in rows), rows
        return [(row[0] == "1", row[1] == "1", int(row[2])) for row in rows]

    def expiry(windows, enable=1):
        flags = [expired for expired, _, _ in trace(windows, enable)]
        return flags.index(True) + 1 if True in flags else None

    expiry.trace = trace
    return expiry


IDLE_WINDOWS = {
    "zeros": window(ZEROS + ZEROS, picks=("0", 8)),
    "ones": window([1] * 40, picks=("0x1ff", 9)),
    "short_runs": window(IDLE + IDLE, counts=[0, 3, 3, 2, 0]),
    "short_run_a_cycle": window(DISSENTER + DISSENTER),
    "short_run_at_the_start": window([1] + [0] * 28 + [1] + [0] * 10, counts=[2, 2, 0, 0, 0]),
    "fixed_offsets": window(OFFSETS + OFFSETS, picks=("0b10101010", 8)),
    "spread_0_2_3": window(VALID + VALID, counts=[2, 0, 2, 2, 0]),
    "spread_0_2_4": window(VALID + VALID, counts=[2, 0, 1, 0, 1]),
    "spread_all": window(VALID + VALID, counts=[1, 1, 1, 1, 1]),
    "picks_ones": window(VALID + VALID, picks=("0xff", 8)),
    "picks_seven_zeros": window(VALID + VALID, picks=("0x180", 7)),
    "picks_nine_ones": window(VALID + VALID, picks=("0x1ff", 9)),
}

VALID_WINDOWS = {
    "valid": window(VALID + VALID),
    "one_short_run": window(JITTERED + VALID),
    "edge_runs": window(EDGES + EDGES),
    "short_run_after_a_long_one": window([0] + [0] * 28 + [1] + [0] * 10, counts=[1, 1, 0, 0, 0]),
    "phases_4_0_1": window(VALID + VALID, counts=[2, 1, 0, 0, 1]),
    "phases_0_2": window(VALID + VALID, counts=[3, 0, 1, 0, 0]),
    "phase_3": window(VALID + VALID, counts=[0, 0, 0, 8, 0]),
    "picks_nine_with_one_change": window(VALID + VALID, picks=("0x0ff", 9)),
    "picks_seven_with_one_change": window(VALID + VALID, picks=("0x13f", 7)),
}


@pytest.mark.parametrize("item", IDLE_WINDOWS.values(), ids=IDLE_WINDOWS.keys())
def test_idle_expires_after_32_ring_cycles(watchdog, item):
    assert watchdog([item] * 40) == 16 + LATENCY


@pytest.mark.parametrize("item", VALID_WINDOWS.values(), ids=VALID_WINDOWS.keys())
def test_data_never_expires(watchdog, item):
    assert watchdog([item] * 40) is None


def test_half_idle_window_is_idle(watchdog):
    """Short runs count over the whole window, so one idle ring cycle is enough."""
    assert watchdog([window(IDLE + VALID, counts=[2, 2, 2, 0, 0])] * 40) == 16 + LATENCY


def test_valid_window_takes_one_from_the_count(watchdog):
    idle, valid = IDLE_WINDOWS["zeros"], VALID_WINDOWS["valid"]
    rows = watchdog.trace([idle] * 10 + [valid] * 3 + [idle] * 20)
    counts = [count for _, _, count in rows]
    assert counts[LATENCY:LATENCY + 14] == list(range(1, 11)) + [9, 8, 7, 8]
    assert watchdog([idle] * 10 + [valid] * 3 + [idle] * 20) == 10 + 3 + 9 + LATENCY


def test_two_idle_windows_in_three_expire(watchdog):
    idle, valid = IDLE_WINDOWS["spread_0_2_3"], VALID_WINDOWS["valid"]
    assert watchdog([idle, idle, valid] * 20) == 14 * 3 + 2 + LATENCY


def test_alternating_windows_never_expire(watchdog):
    idle, valid = IDLE_WINDOWS["picks_ones"], VALID_WINDOWS["valid"]
    rows = watchdog.trace([idle, valid] * 40)
    assert not any(expired for expired, _, _ in rows)
    assert max(count for _, _, count in rows) == 1


def test_counting_follows_the_count(watchdog):
    idle, valid = IDLE_WINDOWS["short_runs"], VALID_WINDOWS["valid"]
    rows = watchdog.trace([idle] * 2 + [valid] * 5)
    assert [counting for _, counting, _ in rows] == [count > 0 for _, _, count in rows]
    assert [count for _, _, count in rows] == [0, 0, 0, 0, 1, 2, 1]


def test_disabled_watchdog_never_expires(watchdog):
    rows = watchdog.trace([IDLE_WINDOWS["zeros"]] * 40, enable=0)
    assert not any(expired or counting or count for expired, counting, count in rows)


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

TRACK, CENTRE, PRBS_LOCK, LOCKED, FAIL = range(2, 7)


@pytest.fixture(scope="module")
def training(tmp_path_factory):
    run = simulator(tmp_path_factory, "training", "training")

    def cycles(rows):
        """rows of (overflow, PRBS lock, idle); the state out of reset comes first"""
        output = run([" ".join(str(value) for value in row) for row in rows])
        assert len(output) == len(rows) + 1, "missing output lines"
        result = []
        for line in output:
            tag, state, cause, events, controls = line.split()
            assert tag == "state" and len(controls) == 4, line
            result.append((int(state), int(cause), int(events), controls))
        return result

    return cycles


def to_locked():
    """TRACK for 8 cycles, CENTRE for 4, then PRBS_LOCK until the checker locks."""
    return [(0, 0, 0)] * 12 + [(0, 1, 0)] * 3


def test_training_starts_at_track_and_reaches_locked(training):
    result = training(to_locked())
    states = [state for state, *_ in result]
    assert states[-1] == LOCKED
    visited = [state for index, state in enumerate(states) if index == 0 or states[index - 1] != state]
    assert visited == [TRACK, CENTRE, PRBS_LOCK, LOCKED]

    # the loop holds the acquired code and TRACK re-centres for the bench's
    # three priming cycles, and CENTRE folds and re-centres on its first
    assert [controls for *_, controls in result[:4]] == ["1001"] * 3 + ["0000"]
    assert result[states.index(CENTRE)][3] == "1110"


@pytest.mark.parametrize("gaps, cause", [((10, 10), 4), ((10, 70), 0), ((70, 10), 0)],
                         ids=["three_in_a_period", "late_third", "late_second"])
def test_three_fifo_errors_in_a_period_fail(training, gaps, cause):
    rows = to_locked() + [(0, 1, 0)] * 4
    for gap in (0,) + gaps:
        rows += [(0, 1, 0)] * gap + [(1, 1, 0)]
    rows += [(0, 1, 0)] * 10
    result = training(rows)
    state, final_cause, events, _ = result[-1]
    assert events == 3
    assert (state, final_cause) == ((FAIL, 4) if cause else (LOCKED, 0))


def test_idle_fails_from_track_on(training):
    assert training([(0, 0, 0)] * 3 + [(0, 0, 1)])[-1][:2] == (FAIL, 3)
    assert training(to_locked() + [(0, 1, 1)] * 2)[-1][:2] == (FAIL, 3)



def test_lock_time_out(training):
    assert training([(0, 0, 0)] * 100)[-1][:2] == (FAIL, 6)


# prbs7_check

LOCK_LATENCY = 2
COUNT_LATENCY = 2


def prbs7_reference(rows):
    """Bit-serial checker: (locked, bit count, error count) after each row of
    (valid, restart, clear, word), word bit 0 first."""
    history = [0] * 7
    length = ones = run = 0
    locked = False
    bits = errors = 0
    result = []
    for valid, restart, clear, word in rows:
        if restart:
            length = ones = run = 0
            locked = False
            bits = errors = 0
        elif clear:
            bits = errors = 0
        elif valid:
            counting = locked
            word_errors = 0
            for i in range(8):
                bit = (word >> i) & 1
                error = bit ^ history[5] ^ history[6]
                run = min(run + 1, 8) if bit == history[0] else 1
                if locked:
                    word_errors += error
                elif error or run > 7:
                    length = ones = 0
                else:
                    length += 1
                    ones += bit
                    if length == 127:
                        locked = ones >= 48
                        length = ones = 0
                history = [bit] + history[:6]
            if counting and bits <= 0xFFFF_FFF7:
                bits += 8
            errors = min(errors + word_errors, 0xFFFF)
        result.append((locked, bits, errors))
    return result


def prbs7_expected(rows, lock_latency=LOCK_LATENCY, count_latency=COUNT_LATENCY):
    """The checker's outputs, where a word shows on locked and on the counts
    some cycles late, and a restart or a clear acts at once and drops the words
    in flight."""
    reference = prbs7_reference(rows)
    idle = (False, 0, 0)
    expected = []
    for k in range(len(rows)):
        restarts = [row[1] for row in rows[max(k - count_latency + 1, 0):k + 1]]
        clears = [row[2] for row in rows[max(k - count_latency + 1, 0):k + 1]]
        locked = reference[k - lock_latency][0] if k >= lock_latency else False
        counts = reference[k - count_latency][1:] if k >= count_latency else (0, 0)
        if any(restarts[-lock_latency:]):
            locked = False
        if any(restarts) or any(clears):
            counts = (0, 0)
        expected.append((locked, *counts))
    return expected


def prbs7_words(bits):
    bits = np.asarray(bits, dtype=np.int64)
    return [int(sum(bit << i for i, bit in enumerate(bits[k:k + 8])))
            for k in range(0, len(bits) - 7, 8)]


def prbs7_stream(seed, count):
    return prbs7(seed, count).astype(np.int64)


@pytest.fixture(scope="module")
def prbs_check(tmp_path_factory):
    run = simulator(tmp_path_factory, "prbs7_check", "prbs7_check")

    def cycles(rows):
        output = run([" ".join(str(int(value)) for value in row) for row in rows])
        assert len(output) == len(rows), "missing output lines"
        result = []
        for line in output:
            tag, locked, bits, errors = line.split()
            assert tag == "out" and locked in ("0", "1"), line
            result.append((locked == "1", int(bits), int(errors)))
        return result

    return cycles


def test_prbs_locks_on_a_clean_stream(prbs_check):
    rows = [(1, 0, 0, word) for word in prbs7_words(prbs7_stream(0x5A, 8 * 60))]
    result = prbs_check(rows)
    assert result == prbs7_expected(rows)

    # the first seven bits miss against the cleared history, then 127 clean bits lock
    first = [k for k, row in enumerate(result) if row[0]][0]
    assert 16 + LOCK_LATENCY <= first <= 18 + LOCK_LATENCY
    assert result[-1] == (True, 8 * (59 - first + LOCK_LATENCY - COUNT_LATENCY), 0)


@pytest.mark.parametrize("level", [0, 1])
def test_prbs_constant_words_never_lock(prbs_check, level):
    rows = [(1, 0, 0, 0xFF * level)] * 100
    result = prbs_check(rows)
    assert result == prbs7_expected(rows)
    assert not any(row[0] for row in result)


def test_prbs_counts_three_errors_a_flipped_bit(prbs_check):
    bits = prbs7_stream(0x11, 8 * 120)
    flips = list(range(300, 900, 37))
    bits[flips] ^= 1
    rows = [(1, 0, 0, word) for word in prbs7_words(bits)]
    result = prbs_check(rows)
    assert result == prbs7_expected(rows)
    assert result[-1][0] and result[-1][2] == 3 * len(flips)


def test_prbs_error_count_saturates_and_clears(prbs_check):
    bits = list(prbs7_stream(0x33, 8 * 30))
    # every bit breaks the recursion, eight errors a word
    for _ in range(8 * 8300):
        bits.append(1 ^ bits[-6] ^ bits[-7])
    rows = [(1, 0, 0, word) for word in prbs7_words(bits)]
    rows += [(0, 0, 1, 0), (0, 0, 0, 0), (0, 0, 0, 0)]
    result = prbs_check(rows)
    assert result == prbs7_expected(rows)
    assert result[-4] == (True, result[-4][1], 0xFFFF) and result[-4][1] > 8 * 8200
    assert result[-1] == (True, 0, 0)


def test_prbs_clear_and_restart_around_the_lock(prbs_check):
    """A clear or a restart in each cycle from three before to three after the
    word that locks."""
    source = prbs7_stream(0x45, 8 * 40 * 14)
    rows = []
    for block, (flag, offset) in enumerate((flag, offset) for flag in (1, 2)
                                           for offset in range(-3, 4)):
        rows.append((0, 1, 0, 0))
        words = prbs7_words(source[8 * 40 * block:8 * 40 * (block + 1)])
        start = len(rows)
        rows += [(1, 0, 0, word) for word in words]
        locks = [k for k, row in enumerate(prbs7_reference(rows)) if k >= start and row[0]]
        k = locks[0] + offset
        row = list(rows[k])
        row[flag] = 1
        rows[k] = tuple(row)
    result = prbs_check(rows)
    assert result == prbs7_expected(rows)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_prbs_random_stream_follows_the_reference(prbs_check, seed):
    """PRBS with flipped bits, constant bursts, gaps, restarts and clears."""
    rng = np.random.default_rng(seed)
    source = prbs7_stream(0x7F, 127 * 400)
    position = 0
    rows = []
    flip_rate = 0.0
    for _ in range(20000):
        valid = rng.random() < 0.8
        restart = rng.random() < 0.004
        clear = rng.random() < 0.004
        if restart:
            flip_rate = rng.choice([0.0, 0.001, 0.007, 0.02])
        if rng.random() < 0.003:
            word = int(rng.choice([0x00, 0xFF]))
        else:
            bits = source[position % len(source):][:8].copy()
            if len(bits) < 8:
                bits = np.concatenate([bits, source[:8 - len(bits)]])
            bits ^= (rng.random(8) < flip_rate).astype(np.int64)
            word = prbs7_words(bits)[0]
            position += 8 if valid else int(rng.integers(0, 16))
        rows.append((int(valid), int(restart), int(clear), word))
    result = prbs_check(rows)
    expected = prbs7_expected(rows)
    mismatches = [k for k in range(len(rows)) if result[k] != expected[k]]
    assert not mismatches, (mismatches[0], rows[mismatches[0] - 2:mismatches[0] + 1],
                            result[mismatches[0]], expected[mismatches[0]])
    # the stream must reach lock, lose it and count errors
    assert sum(1 for k in range(1, len(rows)) if expected[k][0] and not expected[k - 1][0]) >= 20
    assert max(row[2] for row in expected) >= 3
