import math

import numpy as np

BANDS = 4
CODES = 32
MID_CODE = CODES // 2
TARGET_HZ = 250e6


def _band_points(measured, band):
    points = sorted((code, hz) for (b, code), hz in measured.items() if b == band)
    codes = np.array([code for code, _ in points], float)
    hz = np.array([hz for _, hz in points], float)
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise ValueError(f"band {band} holds a frequency that is not positive")
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise ValueError(f"band {band} holds a code outside 0 to {CODES - 1}")
    return codes, np.log(hz)


def ring_model(measured, target=TARGET_HZ):
    """4 x 32 table of ring frequencies (Hz) from measured {(band, code): Hz}.

    In a band with three or more measured codes, log f is fitted by a
    quadratic in the code, and the fit's residuals at the measured codes are
    interpolated linearly, so the table passes through every measured point.
    A band with fewer codes takes the shape of the band with the most and is
    scaled through its own points the same way. Acquisition reads such a
    band at its mid code only, and never reads a band above the first whose
    mid code exceeds the target. Such a band may go unmeasured, and is filled
    from the band below by the mean step between the measured mid codes.
    """
    fits = {}
    for band in range(BANDS):
        codes, log_hz = _band_points(measured, band)
        if codes.size == 0:
            below = [b for b in fits if MID_CODE in fits[b][0]]
            if not any(np.exp(fits[b][1][fits[b][0] == MID_CODE][0]) > target for b in below):
                raise ValueError(f"band {band} has no measured code and lies below the target")
            if any(b > band for b, _ in measured):
                raise ValueError(f"band {band} has no measured code but a band above it has")
            break
        fits[band] = (codes, log_hz)
    reference = max(fits, key=lambda band: fits[band][0].size)
    if fits[reference][0].size < 3:
        raise ValueError("no band has the three measured codes that its shape needs")
    shape = np.polyfit(*fits[reference], 2)

    grid = np.arange(CODES)
    table = np.empty((BANDS, CODES))
    for band, (codes, log_hz) in fits.items():
        fit = np.polyfit(codes, log_hz, 2) if codes.size >= 3 else shape
        residual = log_hz - np.polyval(fit, codes)
        table[band] = np.exp(np.polyval(fit, grid) + np.interp(grid, codes, residual))
    mids = table[:len(fits), MID_CODE]
    step = (mids[-1] / mids[0]) ** (1 / (len(fits) - 1)) if len(fits) > 1 else 1.0
    for band in range(len(fits), BANDS):
        table[band] = table[band - 1] * step
    return table


def choose_band(mids, target=TARGET_HZ):
    """Band that acquisition keeps, from the mid-code frequency of each band.

    Bands are measured at their mid code from the slowest upwards, and the
    first whose mid code exceeds the target is found. It or the band below is
    kept, whichever lies nearer in ratio (f(b - 1) f(b) against the target
    squared). With no band above the target the fastest is kept.
    """
    mids = np.asarray(mids, float)
    above = np.flatnonzero(mids > target)
    if above.size == 0:
        return mids.size - 1
    band = int(above[0])
    if band > 0 and mids[band - 1] * mids[band] > target * target:
        band -= 1
    return band


def acquire(table, target=TARGET_HZ):
    """Band and code that frequency acquisition keeps.

    The code is the one nearest the target in ratio, as the rounded search
    gives it.
    """
    band = choose_band(table[:, MID_CODE], target)
    code = int(np.argmin(np.abs(np.log(table[band] / target))))
    return band, code


def across_target(table, band, code, target=TARGET_HZ):
    """The code next to `code` on the other side of the target, or code itself at either end."""
    step = 1 if table[band, code] < target else -1
    return min(max(code + step, 0), CODES - 1)


def hz_per_code(table, band, code):
    low, high = max(code - 1, 0), min(code + 1, CODES - 1)
    return (table[band, high] - table[band, low]) / (high - low)


def spans_target(table, band, low_hz=225e6, high_hz=275e6):
    return bool(table[band, 0] <= low_hz and table[band, -1] >= high_hz)


def step_percent(table, band):
    """Mean frequency step per code in the band, in %."""
    return (math.exp(math.log(table[band, -1] / table[band, 0]) / (CODES - 1)) - 1) * 100
