"""Every set of five counts through the detector's compares, against the side
sums of the detector of commit be4218f, for the RTL and for the netlist of kit
cells that synthesis sees."""
import os
import subprocess
from pathlib import Path

import pytest

from tests.icarus import run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb" / "tb_fine_phase_compares.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CASES = 59049 * 5


def errors_of(lines):
    if len(lines) < 2 or lines[-1] != "end":
        raise ValueError("testbench output is truncated")
    fields = lines[-2].split()
    if len(fields) != 4 or fields[0] != "cases" or fields[2] != "errors" \
            or not fields[1].isdigit() or not fields[3].isdigit():
        raise ValueError(f"unparsed result line: {lines[-2]}")
    if int(fields[1]) != CASES:
        raise ValueError(f"{fields[1]} cases run rather than {CASES}")
    return int(fields[3])


def run(folder, source, kit_cells):
    program = folder / "tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(BENCH), str(source),
               str(ROOT / "rtl" / "clock_gate.sv")]
    if kit_cells:
        command[1:1] = ["-DSYNTHESIS", "-DFUNCTIONAL", "-DUNIT_DELAY=#0"]
        command += [str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return run_bench(program, timeout=900)


@pytest.mark.parametrize("kit_cells", [False, True], ids=["rtl", "kit_cells"])
def test_every_count_set(tmp_path, kit_cells):
    lines = run(tmp_path, ROOT / "rtl" / "fine_phase.sv", kit_cells)
    assert errors_of(lines) == 0, "\n".join(lines[:10])


def test_planted_tie_is_found(tmp_path):
    copy = tmp_path / "fine_phase.sv"
    copy.write_text((ROOT / "rtl" / "fine_phase.sv").read_text())
    subprocess.run(["patch", "--quiet", str(copy), str(ROOT / "tests" / "faults" / "fine_phase_tie.patch")],
                   check=True)
    assert errors_of(run(tmp_path, copy, False)) > 0


@pytest.mark.parametrize("lines", [
    [],
    ["cases 295245 errors 0"],
    ["cases 1000 errors 0", "end"],
    ["cases 295245 errors none", "end"],
    ["error counts 0 0 0 0 0 frame 0", "end"],
], ids=["empty", "truncated", "short", "garbled", "no result"])
def test_bad_output_fails(lines):
    with pytest.raises(ValueError):
        errors_of(lines)


def test_result_is_read():
    assert errors_of(["error counts 1 0 0 0 0", "cases 295245 errors 3", "end"]) == 3
