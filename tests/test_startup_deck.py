from pathlib import Path

import pytest

from tests.ngspice import control_block, run_control

DECK = Path(__file__).resolve().parent.parent / "benches" / "ring_startup.sp"
VDD = 1.8
FIGURES = ("edges_in_reset", "startup_ns", "iring_ua", "ictle_ua", "idac_ua")


def pulses(times, width=200e-12, edge=50e-12):
    """ph0 as pulses starting at `times`, each an expression of the deck's parameters."""
    points = ["0 0"]
    for time in times:
        points += [f"{{{time}}} 0", f"{{{time} + {edge}}} {VDD}",
                   f"{{{time} + {edge + width}}} {VDD}", f"{{{time} + {2 * edge + width}}} 0"]
    return " ".join(points)


def measure(tmp_path, ramp_pulses, latch_pulses):
    """Run the deck's own parameters, reset source and measurements on a ph0 with known edges.

    The pulses of each pass are given as expressions of trel; a pass picks its
    own through the deck's parameter latched.
    """
    text = DECK.read_text()
    keep = [line for line in text.splitlines()
            if line.startswith((".param", ".option", ".csparam", "vrst ", "rrst "))]
    lines = ["start-up measurements with known edges", f".param vdd={VDD}"] + keep
    lines += [f"vph0a pha 0 pwl({pulses(ramp_pulses)})", f"vph0b phb 0 pwl({pulses(latch_pulses)})",
              "bph0 ph0 0 v = v(pha) * (1 - latched) + v(phb) * latched",
              "rph0 ph0 0 1k"]
    for name, microamps in (("ring", 50), ("ctle", 200), ("dac", 20)):
        lines += [f"vb{name} b{name} 0 1", f"vsense_{name} b{name} c{name} 0",
                  f"rl{name} c{name} 0 {1 / (microamps * 1e-6):g}"]
    figures, _ = run_control(tmp_path, lines, control_block(DECK), FIGURES)
    return figures


# rst crosses half the supply 50 ps after trel, halfway down its 100 ps edge
@pytest.mark.parametrize("ramp_delay, latch_delay", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_startup_is_the_slower_pass(tmp_path, ramp_delay, latch_delay):
    figures = measure(tmp_path, [f"trel + {ramp_delay}"], [f"trel + {latch_delay}"])
    assert figures["edges_in_reset"] == 0
    # the threshold is crossed halfway up the 50 ps edge
    assert figures["startup_ns"] == pytest.approx(0.5 - 0.05 + 0.025, abs=0.01)


def test_currents_are_read_at_release(tmp_path):
    figures = measure(tmp_path, ["trel + 0.3n"], ["trel + 0.3n"])
    assert figures["iring_ua"] == pytest.approx(50, rel=0.01)
    assert figures["ictle_ua"] == pytest.approx(200, rel=0.01)
    assert figures["idac_ua"] == pytest.approx(20, rel=0.01)


def test_latched_pass_counts_edges_under_reset(tmp_path):
    figures = measure(tmp_path, ["trel + 0.3n"], ["1n", "2n", "trel + 0.3n"])
    assert figures["edges_in_reset"] == 2


def test_edge_on_the_ramp_ends_the_pass(tmp_path):
    figures = measure(tmp_path, ["1u", "trel + 0.3n"], ["trel + 0.3n"])
    assert figures["edges_in_reset"] >= 1
    assert "startup_ns" not in figures


def test_edges_after_release_are_not_counted(tmp_path):
    figures = measure(tmp_path, ["trel + 0.3n", "trel + 1.5n"], ["trel + 0.3n", "trel + 1.2n"])
    assert figures["edges_in_reset"] == 0
    assert figures["startup_ns"] == pytest.approx(0.3 - 0.05 + 0.025, abs=0.01)


def test_ring_that_never_starts_gives_no_startup(tmp_path):
    figures = measure(tmp_path, [], [])
    assert "startup_ns" not in figures
