import math

import numpy as np

BANDS = 4
CODES = 32
TARGET_HZ = 250e6


def ring_model(measured):
    """4 x 32 table of ring frequencies (Hz) from measured {(band, code): Hz}.

    Each band needs at least three measured codes. log f is fitted by a
    quadratic in the code, which passes through three points exactly.
    """
    table = np.empty((BANDS, CODES))
    for band in range(BANDS):
        points = sorted((code, hz) for (b, code), hz in measured.items() if b == band)
        if len(points) < 3:
            raise ValueError(f"band {band} has {len(points)} measured codes, three are needed")
        codes = np.array([code for code, _ in points], float)
        hz = np.array([hz for _, hz in points], float)
        if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
            raise ValueError(f"band {band} holds a frequency that is not positive")
        if np.any((codes < 0) | (codes >= CODES)):
            raise ValueError(f"band {band} holds a code outside 0 to {CODES - 1}")
        fit = np.polyfit(codes, np.log(hz), 2)
        table[band] = np.exp(np.polyval(fit, np.arange(CODES)))
    return table


def acquire(table, target=TARGET_HZ):
    """Band and code that frequency acquisition keeps.

    Bands are measured at their mid code from the slowest upwards, and the
    first whose mid code exceeds the target is found. It or the band below is
    kept, whichever lies nearer in ratio (f(b - 1) f(b) against the target
    squared). The code is the one nearest the target, as the rounded search
    gives it.
    """
    mids = table[:, CODES // 2]
    above = np.flatnonzero(mids > target)
    if above.size == 0:
        band = BANDS - 1
    else:
        band = int(above[0])
        if band > 0 and mids[band - 1] * mids[band] > target * target:
            band -= 1
    code = int(np.argmin(np.abs(np.log(table[band] / target))))
    return band, code


def hz_per_code(table, band, code):
    low, high = max(code - 1, 0), min(code + 1, CODES - 1)
    return (table[band, high] - table[band, low]) / (high - low)


def spans_target(table, band, low_hz=225e6, high_hz=275e6):
    return bool(table[band, 0] <= low_hz and table[band, -1] >= high_hz)


def step_percent(table, band):
    """Mean frequency step per code in the band, in %."""
    return (math.exp(math.log(table[band, -1] / table[band, 0]) / (CODES - 1)) - 1) * 100
