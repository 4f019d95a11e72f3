from pathlib import Path

import numpy as np
import pytest

from benches.farend import prbs7
from benches.logic import rtl_sources
from benches.measure import compare_bits
from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb" / "tb_rx_logic.sv"
RING_WINDOWS = 400
RESET_CYCLES = 4


def oversample(bits, offset, delay_ps, jitter_uipp=0.0, jitter_period_bits=20.0):
    """Ring samples k x 200 ps of an NRZ stream whose bit time is 1 ns / (1 + offset),
    with sinusoidal jitter on the edges, 20 samples a ckl cycle."""
    ui = 1000.0 / (1.0 + offset)
    index = np.arange(len(bits) + 1)
    edges = (delay_ps + index * ui
             + 0.5 * jitter_uipp * ui * np.sin(2 * np.pi * index / jitter_period_bits))
    times = np.arange(RING_WINDOWS * 20) * 200.0
    assert edges[-1] > times[-1]
    bit = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, len(bits) - 1)
    return bits[bit].reshape(RING_WINDOWS, 20)


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    build = tmp_path_factory.mktemp("rx_logic")
    program = compile_bench(build, BENCH, rtl_sources())

    def run(samples, name):
        stimulus = build / f"{name}.txt"
        stimulus.write_text("".join(
            f"{sum(int(bit) << j for j, bit in enumerate(window)):05x}\n" for window in samples))
        lines = run_bench(program, f"+stimulus={stimulus}", f"+reset_cycles={RESET_CYCLES}",
                          timeout=120)
        assert lines and lines[-1] == f"end {len(samples)}", "testbench output is truncated"
        cycles = []
        for line in lines[:-1]:
            fields = line.split()
            assert fields[0] == "out" and len(fields) == 9, line
            valid, word, fill, phase, locked, errors, overflow, underflow = fields[1:]
            assert len(word) == 8 and set(word + valid + locked) <= {"0", "1"}, line
            assert len(phase) == 5, line
            cycles.append({"valid": valid == "1", "bits": [int(c) for c in reversed(word)],
                           "fill": int(fill), "phase": phase, "locked": locked == "1",
                           "errors": int(errors), "overflow": overflow == "1",
                           "underflow": underflow == "1"})
        # clk_half starts once the reset release has passed its synchroniser
        assert len(samples) // 2 - 5 <= len(cycles) <= len(samples) // 2, "missing output cycles"
        return cycles

    return run


def decoded_bits(cycles):
    return np.array([bit for cycle in cycles if cycle["valid"] for bit in cycle["bits"]],
                    dtype=np.int8)


def phase_steps(cycles):
    indices = [4 - cycle["phase"].index("1") for cycle in cycles]
    return [(later - earlier + 2) % 5 - 2 for earlier, later in zip(indices, indices[1:])]


STREAMS = {
    "no_offset": dict(offset=0.0, delay_ps=333.0),
    "plus_0p5_percent": dict(offset=0.005, delay_ps=910.0),
    "minus_1_percent": dict(offset=-0.01, delay_ps=575.0),
    "jitter_0p3_uipp_plus_0p5_percent": dict(offset=0.005, delay_ps=140.0,
                                             jitter_uipp=0.3, jitter_period_bits=20.0),
    "edges_opposite_reset_phase": dict(offset=0.0, delay_ps=400.0,
                                       jitter_uipp=0.3, jitter_period_bits=16.0),
    "jitter_0p3_uipp_minus_1p5_percent": pytest.param(
        dict(offset=-0.015, delay_ps=140.0, jitter_uipp=0.3, jitter_period_bits=24.0),
        marks=pytest.mark.xfail(strict=True, reason=(
            "0.3 UIpp at 1/24 of the bit rate moves the edge by up to 0.31 UI a window "
            "and the offset adds 0.12 UI, beyond the 2/5 UI per window that the blind "
            "picker resolves, so bits slip"))),
}


@pytest.mark.parametrize("stream", STREAMS.values(), ids=STREAMS.keys())
def test_prbs_stream(simulator, stream):
    sent = prbs7(0x5A, RING_WINDOWS * 4 + 64)
    samples = oversample(sent, **stream)
    cycles = simulator(samples, "stream")

    decoded = decoded_bits(cycles)
    result = compare_bits(sent, decoded, min_bits=127)
    assert result["bits"] >= 1000
    assert result["errors"] == 0, result

    assert cycles[-1]["locked"] and cycles[-1]["errors"] == 0
    assert not any(cycle["overflow"] or cycle["underflow"] for cycle in cycles)
    assert all(cycle["phase"].count("1") == 1 for cycle in cycles)

    # the fill moves with the offset, 8 UI a cycle times the offset
    valid = [cycle for cycle in cycles if cycle["valid"]]
    assert 32 <= valid[0]["fill"] <= 40
    drift = valid[-1]["fill"] - valid[0]["fill"]
    assert abs(drift - 8 * stream["offset"] * len(valid)) <= 5, drift


def test_phase_steps_of_two_in_jitter_case(simulator):
    """The jitter stream must step the phase by two, where a wrong gap rule slips."""
    sent = prbs7(0x5A, RING_WINDOWS * 4 + 64)
    cycles = simulator(oversample(sent, **STREAMS["jitter_0p3_uipp_plus_0p5_percent"]), "steps")
    steps = phase_steps(cycles)
    assert steps.count(2) + steps.count(-2) >= 3


@pytest.mark.parametrize("level", [0, 1])
def test_constant_input_never_locks(simulator, level):
    samples = np.full((RING_WINDOWS, 20), level, dtype=np.int8)
    cycles = simulator(samples, f"constant_{level}")
    assert sum(cycle["valid"] for cycle in cycles) >= 150
    assert not any(cycle["locked"] for cycle in cycles)
