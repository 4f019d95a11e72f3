import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.acquire import SOURCES, AcquisitionError, acquire
from benches.logic import DESIGNED_GRID, BenchError, compile_model, ring_table, write_table

TARGET_HZ = 250e6


def linear_grid(code_zero_mhz, step_mhz=1.5, band_step=1.3):
    """Band 2 rises linearly with the code, the others are scaled copies."""
    band2 = (code_zero_mhz + step_mhz * np.arange(32)) * 1e6
    return np.array([band2 * band_step ** (band - 2) for band in range(4)])


def nearest_code(table, band):
    return int(np.argmin(np.abs(table[band] - TARGET_HZ)))


def test_designed_grid(tmp_path):
    table = ring_table(**DESIGNED_GRID)
    found = acquire(table, tmp_path)
    # mids of 242 and 298 MHz in bands 1 and 2: band 2 is the first above the
    # target, and 242 x 298 exceeds 250 squared, so band 1 lies nearer
    assert found["band"] == 1
    assert found["code"] == nearest_code(table, 1)
    assert [count[:2] for count in found["counts"][:3]] == [(band, 16) for band in range(3)]
    assert found["counts"][3][:2] != (3, 16)

    # 128 reference cycles of 40 ns hold 5.12 us of ring cycles
    for band, code, count in found["counts"]:
        assert count == pytest.approx(table[band, code] * 5.12e-6, abs=2)


@pytest.mark.parametrize("mid_mhz, band", [(245.0, 2), (205.0, 3)])
def test_band_nearer_in_ratio(tmp_path, mid_mhz, band):
    """Band 3 is the first above the target in both; 245 MHz at band 2 is
    nearer in ratio than 318.5 MHz at band 3, while 205 MHz is farther than 266.5 MHz."""
    table = ring_table(1.3, 1.6, mid_mhz * 1e6)
    found = acquire(table, tmp_path)
    assert found["band"] == band
    assert found["code"] == nearest_code(table, band)


def test_search_stops_at_the_first_band_above(tmp_path):
    table = ring_table(1.3, 1.6, 260e6)
    found = acquire(table, tmp_path)
    assert found["band"] == 2
    assert all(band < 3 for band, _, _ in found["counts"])


@pytest.mark.parametrize("code_zero_mhz, code", [(230.0, 13), (229.2, 14)])
def test_code_rounds_to_the_nearest(tmp_path, code_zero_mhz, code):
    """Codes 13 and 14 straddle 250 MHz, 0.5 and 1.0 MHz away in the first
    grid and 1.3 and 0.2 MHz away in the second."""
    table = linear_grid(code_zero_mhz)
    found = acquire(table, tmp_path)
    assert (found["band"], found["code"]) == (2, code)


@pytest.mark.parametrize("scale", [0.45, 2.4])
def test_out_of_range_ring_fails(tmp_path, scale):
    table = ring_table(**DESIGNED_GRID) * scale
    with pytest.raises(AcquisitionError):
        acquire(table, tmp_path)


@pytest.mark.parametrize("table", [np.full((4, 31), 250e6), -ring_table(**DESIGNED_GRID),
                                   np.full((4, 32), np.nan)])
def test_garbled_table_fails(tmp_path, table):
    with pytest.raises(BenchError):
        acquire(table, tmp_path)


PACKAGE = (Path(__file__).resolve().parent.parent / "rtl" / "ring_limit_pkg.sv").read_text()
LIMIT_MHZ = int(re.search(r"LimitCount\s*=\s*(\d+);", PACKAGE).group(1)) \
    / (int(re.search(r"MonitorCycles\s*=\s*(\d+);", PACKAGE).group(1)) * 40e-3)


@pytest.mark.parametrize("ring_mhz, fast", [(LIMIT_MHZ - 1.5, 0), (LIMIT_MHZ + 1.5, 1),
                                            (250.0, 0)])
def test_monitor_trips_above_the_limit(tmp_path, ring_mhz, fast):
    """After the search the ring drifts to the given frequency, and the
    monitor flags it only above the limit of the package."""
    table = ring_table(**DESIGNED_GRID)
    found = acquire(table, tmp_path)
    drift = ring_mhz * 1e6 / found["ring_hz"] - 1
    program = compile_model(tmp_path, "acquire_bench", SOURCES)
    write_table(table, tmp_path / "monitor.ring")
    result = subprocess.run(["vvp", "-n", str(program), f"+ring_table={tmp_path / 'monitor.ring'}",
                             f"+monitor_drift={drift}"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("monitor")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout[-2000:]
    assert float(lines[0][1]) == pytest.approx(ring_mhz, abs=0.01)
    assert int(lines[0][2]) == fast
