import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import BenchError, compile_model, write_table  # noqa: E402

SOURCES = [ROOT / "rtl" / "ring_limit_pkg.sv", ROOT / "rtl" / "ring_counter.sv",
           ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "freq_acq.sv",
           ROOT / "benches" / "sv" / "acquire_bench.sv", ROOT / "benches" / "sv" / "ring_model.sv"]


class AcquisitionError(BenchError):
    pass


def acquire(table_hz, folder):
    """Band and code that the RTL's frequency acquisition finds on a ring whose
    frequency at each band and code is table_hz[band][code], with every count
    it measured as (band, code, ring cycles in 128 reference cycles)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table_hz = np.asarray(table_hz, dtype=float)
    table = folder / "acquire.ring"
    write_table(table_hz, table)
    program = compile_model(folder, "acquire_bench", SOURCES)
    result = subprocess.run(["vvp", "-n", str(program), f"+ring_table={table}"],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"acquisition run failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    counts, outcome = [], None
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("count", "result"):
            continue
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"unreadable line from the acquisition run: {line!r}") from None
        if fields[0] == "count" and len(values) == 3:
            counts.append(tuple(values))
        elif fields[0] == "result" and len(values) == 4 and outcome is None:
            outcome = values
        else:
            raise BenchError(f"unreadable line from the acquisition run: {line!r}")
    if outcome is None or not counts:
        raise BenchError("the acquisition run ended without a result")

    done, failed, band, code = outcome
    if failed:
        raise AcquisitionError(f"no band and code within range, last count {counts[-1]}")
    if not done:
        raise BenchError("acquisition did not finish within its time")
    return {"band": band, "code": code, "counts": counts, "ring_hz": float(table_hz[band, code])}
