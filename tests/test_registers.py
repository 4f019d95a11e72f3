from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent

STATE, CAUSE, FLAGS, BAND, CODE, LOOP_CODE, BASE_CODE, FILL, FIFO_EVENTS = range(0x10, 0x19)
BIT_COUNT, ERROR_COUNT = 0x20, 0x24
# the status crossing's latency in reference cycles, as the register map gives it
LATENCY_CYCLES = 8


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("registers")
    program = compile_bench(build, ROOT / "tests" / "tb" / "tb_registers.sv",
                            [ROOT / "rtl" / "registers.sv", ROOT / "rtl" / "clock_gate.sv"])

    def run(lines):
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(f"{line}\n" for line in lines))
        output = run_bench(program, f"+stimulus={stimulus}")
        assert output and output[-1] == "end", "testbench output is truncated"
        return output[:-1]

    return run


def reads(output):
    values = []
    for line in output:
        fields = line.split()
        if fields[0] == "read":
            values.append((int(fields[1], 16), int(fields[2], 16)))
    return values


def outputs(output):
    rows = [line.split()[1:] for line in output if line.startswith("outputs")]
    assert rows, "no outputs line"
    keys = ("enable", "shift", "band", "code", "restarts", "clears")
    return [dict(zip(keys, map(int, row))) for row in rows]


def status(state=0, cause=0, band=0, code=0, base=0, fill=0, events=0, locked=0, bits=0,
           errors=0):
    return (f"status {state} {cause} {band} {code} {base} {fill} {events} {locked} "
            f"{bits:x} {errors:x}")


def read_all():
    return [f"read {address:x}" for address in
            (STATE, CAUSE, FLAGS, BAND, CODE, LOOP_CODE, BASE_CODE, FILL, FIFO_EVENTS,
             BIT_COUNT, BIT_COUNT + 1, BIT_COUNT + 2, BIT_COUNT + 3, ERROR_COUNT,
             ERROR_COUNT + 1)]


def test_reset_values(bench):
    output = bench(["wait 20", "outputs"] + [f"read {address:x}" for address in range(7)])
    assert reads(output) == [(0, 0xBA), (1, 0x01), (2, 0x01), (3, 0), (4, 3), (5, 0), (6, 0)]
    assert outputs(output) == [dict(enable=1, shift=3, band=0, code=0, restarts=0, clears=0)]


def test_control_reaches_the_loop(bench):
    output = bench(["write 4 5", "write 2 0", "wait 20", "outputs", "read 4", "read 2"])
    assert outputs(output)[0]["shift"] == 5 and outputs(output)[0]["enable"] == 0
    assert reads(output) == [(4, 5), (2, 0)]


def test_control_crosses_within_two_round_trips(bench):
    """The map gives 240 ns, 6 reference cycles, from the write to the loop."""
    output = bench(["wait 20", "write 4 6"] + ["wait 1", "outputs"] * 10)
    shifts = [row["shift"] for row in outputs(output)]
    arrival = shifts.index(6)
    assert arrival < 6 and set(shifts[arrival:]) == {6}, shifts


def test_status_snapshot(bench):
    output = bench([status(5, 4, 2, 19, 17, 33, 7, 1, 0x12345678, 0xBEEF), "wait 20"]
                   + read_all())
    assert [value for _, value in reads(output)] == [
        5, 4, 0x04, 2, 19, 19, 17, 33, 7, 0x78, 0x56, 0x34, 0x12, 0xEF, 0xBE]


@pytest.mark.parametrize("offset", [0, 1, 2])
def test_snapshot_latency(bench, offset):
    """A new state reaches the port within the latency, and not at once. Each
    read takes two reference cycles, and the state changes at three phases of
    the three-cycle round trip."""
    output = bench([f"wait {20 + offset}", status(state=3)] + [f"read {STATE:x}"] * 12)
    values = [value for _, value in reads(output)]
    cycles = 2 * (values.index(3) + 1)
    assert 4 <= cycles <= LATENCY_CYCLES and values[-1] == 3, values


def test_overrides_force_and_release(bench):
    output = bench([status(band=1, code=12), "wait 20", "outputs",
                    "write 5 83", "write 6 9f", "wait 20", "outputs", "read 13", "read 14",
                    "read 15", "write 5 0", "write 6 0", "wait 20", "outputs"])
    before, forced, released = outputs(output)
    assert (before["band"], before["code"]) == (1, 12)
    assert (forced["band"], forced["code"]) == (3, 31)
    assert [value for _, value in reads(output)] == [3, 31, 12]
    assert (released["band"], released["code"]) == (1, 12)


def test_freeze_holds_one_snapshot(bench):
    output = bench([status(bits=0x000000ff, errors=1), "wait 20", "write 2 3",
                    status(bits=0x00000100, errors=2), "wait 20",
                    f"read {BIT_COUNT:x}", f"read {BIT_COUNT + 1:x}", f"read {ERROR_COUNT:x}",
                    "write 2 1", "wait 20", f"read {BIT_COUNT:x}", f"read {BIT_COUNT + 1:x}",
                    f"read {ERROR_COUNT:x}"])
    assert [value for _, value in reads(output)] == [0xff, 0x00, 1, 0x00, 0x01, 2]


def test_commands_pulse_once(bench):
    output = bench(["wait 20", "write 3 1", "wait 20", "outputs", "write 3 2", "wait 20",
                    "outputs", "write 3 2", "wait 20", "outputs", "read 3"])
    rows = outputs(output)
    assert [(row["restarts"], row["clears"]) for row in rows] == [(1, 0), (1, 1), (1, 2)]
    assert reads(output) == [(3, 0)]


def test_dead_clock_freezes_the_shadow(bench):
    """With the 125 MHz clock stopped the snapshot keeps its last values, and a
    dead ring reads FAIL with cause ring from the reference domain."""
    output = bench([status(5, 0, 2, 20, 20, 32), "wait 20", "clock 0", "wait 4",
                    status(2, 0, 1, 3, 3, 10), "wait 40", "dead 1", "wait 2",
                    f"read {STATE:x}", f"read {CAUSE:x}", f"read {FLAGS:x}", f"read {CODE:x}",
                    f"read {FILL:x}"])
    assert [value for _, value in reads(output)] == [6, 2, 0x02, 20, 32]


@pytest.mark.parametrize("level", [0, 1])
def test_recovers_after_logic_reset(bench, level):
    output = bench([status(state=5, fill=30), "wait 20", f"restart_at {level}",
                    f"read {STATE:x}", status(state=2, fill=31), "wait 20",
                    f"read {STATE:x}", f"read {FILL:x}"])
    handshake = [line for line in output if line.startswith("request")]
    assert handshake and handshake[0].split()[1] == str(level)
    assert [value for _, value in reads(output)] == [0, 2, 31]
