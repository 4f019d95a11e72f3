import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb" / "tb_gated_equivalence.sv"
RX_BENCH = ROOT / "tests" / "tb" / "tb_rx_logic_equivalence.sv"
FAULTS = ROOT / "tests" / "faults"
MODULES = ("loop_dac", "training", "watchdog", "prbs7_check")
# rx_logic's own modules, of which the checker changed
RX_MODULES = ("rx_logic", "deserialiser", "prbs7_check", "capture", "fine_phase", "downsampler",
              "elastic_fifo")

# the ungated modules of be4218f, as written by tests/reference_rtl.py
BEFORE = ROOT / "tests" / "cases" / "rtl_before"


def renamed(folder, name, instances=()):
    """The ungated module as name_before, instantiating the named modules'
    ungated versions."""
    source = BEFORE / f"{name}_before.sv"
    assert source.exists(), f"{source} is missing"
    text = source.read_text()
    assert re.search(rf"^module {name}_before\b", text, flags=re.M), \
        f"{source.name} holds no module {name}_before"
    for instance in instances:
        text, count = re.subn(rf"^(\s+){instance} {instance} \(", rf"\1{instance}_before {instance} (",
                              text, flags=re.M)
        assert count == 1, f"{source.name} holds no instance of {instance}"
    path = folder / f"{name}_before.sv"
    path.write_text(text)
    return path


def before_sources(folder):
    return [renamed(folder, name) for name in MODULES]


def gated_sources(folder, fault=None, modules=MODULES):
    rtl = folder / "rtl"
    rtl.mkdir()
    for name in modules + ("clock_gate",):
        shutil.copy(ROOT / "rtl" / f"{name}.sv", rtl)
    if fault:
        result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / fault)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return sorted(rtl.glob("*.sv"))


def run(folder, cycles, fault=None):
    sources = gated_sources(folder, fault) + before_sources(folder)
    program = compile_bench(folder, BENCH, sources)
    output = run_bench(program, f"+cycles={cycles}", timeout=1200)
    summary = [line for line in output if line.startswith("cycles ")]
    coverage = [line for line in output if line.startswith("coverage ")]
    assert len(summary) == 1 and len(coverage) == 1, "testbench output is truncated"
    figures = dict(zip(*[iter(summary[0].split() + coverage[0].split()[1:])] * 2))
    return {name: int(value) for name, value in figures.items()}


def test_gated_modules_match_the_ungated_ones(tmp_path):
    figures = run(tmp_path, 200000)
    assert figures["cycles"] == 200000
    assert figures["mismatches"] == 0
    for name in ("locks", "expiries", "base_steps", "locked_cycles", "resets"):
        assert figures[name] > 0, f"the stimulus never reached {name}"


@pytest.mark.parametrize("fault", ["loop_dac_period_gate.patch", "prbs7_errors_gate.patch"])
def test_planted_gate_fault_is_found(tmp_path, fault):
    assert run(tmp_path, 30000, fault)["mismatches"] > 0


def run_rx_logic(folder, cycles, fault=None):
    sources = gated_sources(folder, fault, RX_MODULES)
    sources += [renamed(folder, "rx_logic", ("prbs7_check",)), renamed(folder, "prbs7_check")]
    program = compile_bench(folder, RX_BENCH, sources)
    output = run_bench(program, f"+cycles={cycles}", timeout=1200)
    summary = [line for line in output if line.startswith(("cycles ", "coverage "))]
    assert len(summary) == 2, "testbench output is truncated"
    fields = summary[0].split() + summary[1].split()[1:]
    return {name: int(value) for name, value in zip(fields[::2], fields[1::2])}


def test_rx_logic_matches_the_ungated_one(tmp_path):
    figures = run_rx_logic(tmp_path, 150000)
    assert figures["cycles"] == 150000
    assert figures["mismatches"] == 0
    for name in ("locks", "fifo_errors", "recentres", "resets"):
        assert figures[name] > 0, f"the stimulus never reached {name}"


def test_planted_fault_is_found_in_rx_logic(tmp_path):
    assert run_rx_logic(tmp_path, 30000, "prbs7_errors_gate.patch")["mismatches"] > 0
