import numpy as np
import pytest

from benches import logic
from benches.farend import prbs7
from benches.logic import BenchError

PERIOD = prbs7(logic.PRBS_SEED, 127)


def prbs_bits(start, count):
    return [int(PERIOD[(start + k) % 127]) for k in range(count)]


# slips

def test_clean_stream_has_no_slip():
    assert logic.count_slips(prbs_bits(40, 2000)) == 0


@pytest.mark.parametrize("edit", ["insert", "drop"])
def test_one_slip(edit):
    bits = prbs_bits(0, 2000)
    if edit == "insert":
        bits.insert(700, bits[700])
    else:
        del bits[700]
    assert logic.count_slips(bits) == 1


@pytest.mark.parametrize("first", ["insert", "drop"])
def test_two_slips_in_either_order(first):
    bits = prbs_bits(0, 3000)
    for position, edit in ((1200, "drop" if first == "insert" else "insert"), (500, first)):
        if edit == "insert":
            bits.insert(position, 1 - bits[position])
        else:
            del bits[position]
    assert logic.count_slips(bits) == 2


def test_bit_error_is_no_slip():
    bits = prbs_bits(0, 2000)
    bits[800] ^= 1
    assert logic.count_slips(bits) == 0


@pytest.mark.parametrize("bits", [prbs_bits(0, 100), [0] * 2000, [0, 1] * 1000],
                         ids=["short", "zeros", "alternating"])
def test_slips_need_a_prbs_stream(bits):
    with pytest.raises(BenchError):
        logic.count_slips(bits)


# latency

def words_with_delay(first_bit, delay_ui, count=4, fill=32):
    """Words of eight PRBS bits whose first bit left the far end delay_ui before the word."""
    words = []
    for index in range(count):
        start = first_bit + 8 * index
        word = "".join(str(bit) for bit in prbs_bits(start, 8))
        words.append((1000.0 + index * 8, word, fill, start + delay_ui))
    return words


def test_latency_of_known_delay():
    assert logic.latency(words_with_delay(5000, 60.3)) == pytest.approx(60.3 + 5.0)


@pytest.mark.parametrize("later_first", [False, True])
def test_latency_takes_the_worst_centred_word(later_first):
    quick, slow = words_with_delay(5000, 60.3), words_with_delay(9000, 70.1)
    far = words_with_delay(12000, 90.0, fill=50)
    words = (slow + quick if later_first else quick + slow) + far
    assert logic.latency(words) == pytest.approx(70.1 + 5.0)


def test_latency_needs_a_centred_word():
    with pytest.raises(BenchError):
        logic.latency(words_with_delay(5000, 60.3, fill=50))


# fill

@pytest.mark.parametrize("order", [1, -1])
def test_settled_fill_range(order):
    fills = [30, 36, 33, 34][::order]
    words = [(5000.0 + 100 * k, "0" * 8, fill, 0.0) for k, fill in enumerate(fills)]
    words.insert(0, (1500.0, "0" * 8, 60, 0.0))
    result = {"states": [(1000.0, logic.LOCKED, 0, 2, 17, 32, 17)], "words": words}
    assert logic.settled_fill(result) == (30, 36)


# logs

GOOD_LOG = """S 1.000 0 0 0 16 0 16
A 6925.396 0 16 741
T 7000.000 1 0 0 16 33 16
S 53699.176 5 0 2 18 31 18
W 53700.000 10110010 31 54600.2500
E 53800.000 none
C 80100.000 2 251.400 344.922
R 80100.000 5 0 0 0 3 1
"""


def test_log_reads(tmp_path):
    path = tmp_path / "case.log"
    path.write_text(GOOD_LOG)
    result = logic.parse_log(path)
    assert result["final"] == {"time_ns": 80100.0, "state": 5, "cause": 0, "fifo_events": 0,
                               "errors": 0, "idle_windows": 3, "idle_peak": 1}
    assert result["words"] == [(53700.0, "01001101", 31, 54600.25)]
    assert logic.first_lock(result) == 53699.176
    assert result["counts"] == [(0, 16, 741)]
    assert result["locked"] == {"offset": 2, "ring_mhz": 251.4, "limit_mhz": 344.922}


@pytest.mark.parametrize("text", [GOOD_LOG.replace("R 80100.000 5 0 0 0 3 1\n", ""),
                                  GOOD_LOG.replace("R 80100.000 5 0 0 0 3 1", "R 80100.000 5 0 0 0"),
                                  GOOD_LOG.replace("10110010", "1011001x"),
                                  GOOD_LOG.replace("T 7000.000 1 0 0 16 33 16", "T 7000.000 1 0"),
                                  GOOD_LOG + "Z 1 2 3\n", "",
                                  GOOD_LOG.replace("C 80100.000 2 251.400 344.922\n", ""),
                                  GOOD_LOG.replace("251.400 344.922", "251.400"),
                                  GOOD_LOG.replace("C 80100.000 2", "C 80100.000 two")],
                         ids=["no_final", "short_final", "bad_word", "short", "unknown_tag", "empty",
                              "no_locked_line", "short_locked_line", "bad_offset"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "case.log"
    path.write_text(text)
    with pytest.raises(BenchError):
        logic.parse_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.parse_log(tmp_path / "absent.log")


# cases and judging

def test_project_cases_read():
    cases = logic.read_cases()
    assert {"nominal", "no_band", "bimodal_0p4ui"} <= set(cases)
    assert {"constant_zero", "constant_one", "idle_start", "idle_after_lock", "offsets_start",
            "offsets_after_lock", "dissenter_start", "dissenter_zeros", "dissenter_ones"} == {
        name for name, case in cases.items() if case["expect"] == "no_transitions"}
    signs = {case["signs"] for case in cases.values()}
    assert {"00111000011100011100", "00000001000000000000", "11111110111111111111"} < signs
    assert [name for name, case in cases.items() if case["miss"]] == ["far_end_step", "bimodal_0p4ui"]
    assert any(case["spread_khz"] > 0 and case["ppm"] == 300 for case in cases.values())


@pytest.mark.parametrize("line", ["nominal expect=locked", "nominal duration_us=80",
                                  "nominal expect=locked duration_us=eighty",
                                  "nominal expect=locked duration_us=80 colour=red",
                                  "nominal expect=sometimes duration_us=80",
                                  "nominal expect=locked duration_us=80\nnominal expect=locked duration_us=80"])
def test_garbled_cases_fail(tmp_path, line):
    path = tmp_path / "cases.txt"
    path.write_text(line + "\n")
    with pytest.raises(BenchError):
        logic.read_cases(path)


def result_of(states, final_state, cause=0, fifo_events=0):
    return {"states": [(time_ns, state, 0, 2, 17, 32, 17) for time_ns, state in states],
            "final": {"state": final_state, "cause": cause, "fifo_events": fifo_events}}


LOCKED_CASE = dict(logic.DEFAULTS, expect="locked", duration_us=80.0)


def test_judge_locked():
    assert logic.judge(LOCKED_CASE, result_of([(0, 0), (1, 1), (50, 5)], 5))
    assert not logic.judge(LOCKED_CASE, result_of([(0, 0), (50, 5), (60, 3), (61, 4), (62, 5)], 5))
    assert not logic.judge(LOCKED_CASE, result_of([(0, 0), (1, 1)], 1))


def test_judge_relock_and_failures():
    relock = dict(LOCKED_CASE, expect="relock")
    assert logic.judge(relock, result_of([(0, 0), (50, 5), (60, 0), (110, 5)], 5))
    assert not logic.judge(relock, result_of([(0, 0), (50, 5)], 5))
    idle = dict(LOCKED_CASE, expect="no_transitions")
    assert logic.judge(idle, result_of([(0, 0), (50, 6)], 6, cause=3))
    assert not logic.judge(idle, result_of([(0, 0), (50, 6)], 6, cause=1))


@pytest.mark.parametrize("offset, ring_mhz, held", [(3, 253.2, True), (2, 253.2, False),
                                                    (4, 253.2, False), (3, 344.922, False),
                                                    (3, 350.0, False)])
def test_clamp_held(offset, ring_mhz, held):
    locked = {"offset": offset, "ring_mhz": ring_mhz, "limit_mhz": 344.922}
    assert logic.clamp_held(locked) == held
    clamp = dict(LOCKED_CASE, clamp=1)
    result = result_of([(0, 0), (50, 5)], 5)
    result["locked"] = locked
    assert logic.judge(clamp, result) == held


def test_judge_ring_fast():
    fast = dict(LOCKED_CASE, expect="ring_fast")
    assert logic.judge(fast, result_of([(0, 0), (50, 5), (60, 6)], 6, cause=7))
    assert not logic.judge(fast, result_of([(0, 0), (50, 5), (60, 6)], 6, cause=4))
    assert logic.register_check(fast, {"port": {"state": 6, "cause": 7}}) == \
        ("port reads FAIL (ring_fast)", True)


def test_flagged_idle_reads_every_state():
    flagged = result_of([(0, 0), (50, 5), (60, 6)], 5)
    flagged["states"][-1] = (60, 6, 3, 2, 17, 32, 17)
    assert logic.flagged_idle(flagged)
    assert logic.flagged_idle(result_of([(0, 0), (50, 6)], 6, cause=3))
    assert not logic.flagged_idle(result_of([(0, 0), (50, 6)], 6, cause=1))
    assert not logic.flagged_idle(result_of([(0, 0), (50, 5)], 5))


def test_ring_table_grid():
    table = logic.ring_table(1.3, 1.6, 245e6)
    assert table.shape == (4, 32)
    assert table[2, 16] == pytest.approx(245e6)
    assert table[3, 16] / table[2, 16] == pytest.approx(1.3)
    assert table[1, 31] / table[1, 0] == pytest.approx(1.6)


@pytest.mark.parametrize("table", [np.ones((4, 31)), np.zeros((4, 32))])
def test_bad_table_fails(tmp_path, table):
    with pytest.raises(BenchError):
        logic.write_table(table, tmp_path / "ring.txt")


# register cases

REGISTER_LOG = GOOD_LOG.replace("R 80100.000", """O 55000.000 forced 2 26 2 26 1 18
O 56000.000 cleared 1 17 1 17 1 17
F 55500.000 5 0 1 18 18 32
Q 55900.000 23 32
N 56500.000 21112 0 21120 0
P 80000.000 6 2
R 80100.000""")


def test_register_lines_read(tmp_path):
    path = tmp_path / "case.log"
    path.write_text(REGISTER_LOG)
    result = logic.parse_log(path)
    assert result["overrides"] == [(55000.0, "forced", 2, 26, 2, 26, 1, 18),
                                   (56000.0, "cleared", 1, 17, 1, 17, 1, 17)]
    assert result["status"] == [(55500.0, 5, 0, 1, 18, 18, 32)]
    assert result["reads"] == [(55900.0, 0x17, 32)]
    assert result["totals"] == [(56500.0, 21112, 0, 21120, 0)]
    assert result["port"] == {"state": 6, "cause": 2}


@pytest.mark.parametrize("old, new", [("forced 2 26 2 26 1 18", "forced 2 26 2 26 1"),
                                      ("forced", "held"),
                                      ("F 55500.000 5 0 1 18 18 32", "F 55500.000 5 0 1 18 18"),
                                      ("Q 55900.000 23 32", "Q 55900.000 23"),
                                      ("N 56500.000 21112 0 21120 0", "N 56500.000 21112 0 21120"),
                                      ("P 80000.000 6 2", "P 80000.000 6 two")],
                         ids=["short_override", "bad_kind", "short_trace", "short_read",
                              "short_count", "bad_port"])
def test_garbled_register_lines_fail(tmp_path, old, new):
    path = tmp_path / "case.log"
    path.write_text(REGISTER_LOG.replace(old, new))
    with pytest.raises(BenchError):
        logic.parse_log(path)


def test_restart_pulse_after_the_write():
    assert logic.restart_pulsed([(1.0, "ring_reset"), (500.0, "restart"), (640.0, "ring_reset")])
    assert not logic.restart_pulsed([(1.0, "ring_reset"), (500.0, "restart")])
    assert not logic.restart_pulsed([(500.0, "restart"), (400.0, "ring_reset")])
    with pytest.raises(BenchError):
        logic.restart_pulsed([(1.0, "ring_reset")])


FORCED = (1000.0, "forced", 2, 26, 2, 26, 1, 18)
CLEARED = (2000.0, "cleared", 1, 17, 1, 17, 1, 17)


def test_override_rows():
    assert logic.override_errors([FORCED, CLEARED]) == 0
    # the ring kept the training's band, the force moved nothing, the release failed
    assert logic.override_errors([(1000.0, "forced", 2, 26, 1, 26, 1, 18), CLEARED]) == 1
    assert logic.override_errors([(1000.0, "forced", 1, 18, 1, 18, 1, 18), CLEARED]) == 1
    assert logic.override_errors([FORCED, (2000.0, "cleared", 1, 17, 2, 26, 1, 17)]) == 1
    with pytest.raises(BenchError):
        logic.override_errors([FORCED])


def fill_trace(changes):
    return [(time_ns, 5, 0, 1, 18, 18, fill) for time_ns, fill in changes]


TRACE = fill_trace([(0.0, 30), (1000.0, 31), (1200.0, 33)])


def test_reads_within_the_latency():
    fill = 0x17
    assert logic.read_errors([(1100.0, fill, 30), (1300.0, fill, 31), (1300.0, fill, 33)],
                             TRACE) == 0
    # a value held 400 ns before the read, and one the trace takes only after it
    assert logic.read_errors([(1600.0, fill, 31)], TRACE) == 1
    assert logic.read_errors([(990.0, fill, 31)], TRACE) == 1


def test_read_window_scales_with_the_latency():
    read = [(1290.0, 0x17, 30)]
    assert logic.read_errors(read, TRACE, latency_ns=320.0) == 0
    assert logic.read_errors(read, TRACE, latency_ns=160.0) == 1


def test_reads_pick_the_addressed_field():
    trace = [(0.0, 5, 0, 1, 18, 17, 32)]
    reads = [(500.0, 0x10, 5), (500.0, 0x11, 0), (500.0, 0x13, 1), (500.0, 0x14, 18),
             (500.0, 0x16, 17), (500.0, 0x17, 32)]
    assert logic.read_errors(reads, trace) == 0
    assert logic.read_errors([(500.0, 0x14, 17), (500.0, 0x16, 18)], trace) == 2


@pytest.mark.parametrize("reads, trace", [([], TRACE), ([(1100.0, 0x15, 30)], TRACE),
                                          ([(100.0, 0x17, 30)], fill_trace([(50.0, 30)]))],
                         ids=["no_read", "unknown_address", "late_trace"])
def test_unjudgeable_reads_fail(reads, trace):
    with pytest.raises(BenchError):
        logic.read_errors(reads, trace)


def test_count_reads():
    first, second = (1000.0, 1000, 0, 1100, 0), (6000.0, 6000, 2, 6100, 2)
    assert logic.count_errors([first, second]) == 0
    assert logic.count_errors([second, first]) == 1
    assert logic.count_errors([first, (6000.0, 6000, 0, 5990, 0)]) == 1
    assert logic.count_errors([first, (6000.0, 6000, 0, 6400, 0)]) == 1
    assert logic.count_errors([first, (6000.0, 6000, 3, 6100, 2)]) == 1
    with pytest.raises(BenchError):
        logic.count_errors([first])


def test_failed_case_reads_its_cause_through_the_port():
    dead = dict(LOCKED_CASE, expect="ring")
    result = {"port": {"state": 6, "cause": 2}}
    assert logic.register_check(dead, result) == ("port reads FAIL (ring)", True)
    assert not logic.register_check(dead, {"port": {"state": 6, "cause": 1}})[1]
    assert not logic.register_check(dead, {"port": {"state": 5, "cause": 2}})[1]
    with pytest.raises(BenchError):
        logic.register_check(dead, {"port": None})
    assert logic.register_check(LOCKED_CASE, result) is None
