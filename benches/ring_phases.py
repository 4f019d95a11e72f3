import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.spice import SPEED, BenchError, corner, ring_wires  # noqa: E402

TARGET_HZ = 250e6
IDEAL_STEP_S = 1 / TARGET_HZ / ring.PHASES
# nominal ring reference of the bias block
IRING_A = 50e-6
VCTRL_OHMS = 10e3
VCTRL_START = 0.24
VCTRL_SPAN = 0.1
# the tuned ring must land this close to 250 MHz
TUNE_TOLERANCE = 0.005


def body(where, include):
    """Ring alone with every phase on a sampler clock pin, iring and vctrl from the bench."""
    vdd = where["vdd"]
    phases = " ".join(f"ph{k}" for k in range(ring.PHASES))
    lines = include + [
        f".include {ROOT / 'circuits' / 'sampler.spice'}",
        f"vsup vdd 0 {vdd}",
        f"iiring vdd iring {IRING_A:g}",
        f"vvctrl vctrls 0 {VCTRL_START:.4f}",
        f"rvctrl vctrls vctrl {VCTRL_OHMS:g}",
        f"xring vctrl band0 band1 iring rst {phases} cka ckb ckl vdd 0 ring",
        f"vinp inp 0 {ring.SAMPLER_CM + ring.SAMPLER_DIFFERENCE / 2}",
        f"vinn inn 0 {ring.SAMPLER_CM - ring.SAMPLER_DIFFERENCE / 2}",
    ]
    lines += [f"xsampler{k} inp inn ph{k} q{k} qb{k} vdd 0 sampler" for k in range(ring.PHASES)]
    lines += ring_wires()
    lines += ring.held(vdd, {"band0": 0, "band1": 0}) + ring.reset(vdd)
    return lines + [SPEED, ".control", "set num_threads=1", "set wr_singlescale", ".endc"]


def alters(vdd, band, vctrl):
    return [f"alter vband0 dc = {vdd * (band & 1)}", f"alter vband1 dc = {vdd * (band >> 1)}",
            f"alter vvctrl dc = {vctrl:.4f}"]


def step_error(rises, hz):
    low, high = ring.last_steps(rises, hz)
    return max(abs(low - IDEAL_STEP_S), abs(high - IDEAL_STEP_S))


def tuning_point(volts, hz, target=TARGET_HZ):
    """vctrl for the target frequency, by linear interpolation in the measured points."""
    volts, hz = np.asarray(volts, float), np.asarray(hz, float)
    order = np.argsort(volts)
    volts, hz = volts[order], hz[order]
    if np.any(np.diff(hz) <= 0):
        raise BenchError("ring frequency does not rise with vctrl")
    if not hz[0] <= target <= hz[-1]:
        raise BenchError(f"{target / 1e6:g} MHz lies outside {hz[0] / 1e6:.1f} to {hz[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, hz, volts))


def main():
    where = corner()
    include = [f".include {where['header']}", f".include {where['netlist']}"]
    waves = [f"v(ph{k})" for k in range(ring.PHASES)]
    run = ring.Runner(where, {"ring": (body(where, include), waves)}, alters)
    try:
        guesses = [ring.MID_GUESS_S * ring.BAND_STEP_GUESS ** (2 - band) for band in ring.BANDS]
        found = run("ring", [(band, VCTRL_START, guess) for band, guess in zip(ring.BANDS, guesses)])
        mids = {band: result["hz"] for band, result in zip(ring.BANDS, found)}
        band = ring.choose_band(mids)

        # the mid point of the sweep is the band's own run
        volts = [VCTRL_START - VCTRL_SPAN, VCTRL_START + VCTRL_SPAN]
        guesses = [ring.LOW_CODE_SLOWER / mids[band], 1 / mids[band]]
        hz = [result["hz"] for result in run("ring", [(band, v, g) for v, g in zip(volts, guesses)])]
        volts.append(VCTRL_START)
        hz.append(mids[band])
        for attempt in range(3):
            vctrl = tuning_point(volts, hz)
            tuned = run("ring", [(band, vctrl, 1 / TARGET_HZ)])[0]
            if abs(tuned["hz"] / TARGET_HZ - 1) <= TUNE_TOLERANCE:
                break
            volts.append(vctrl)
            hz.append(tuned["hz"])
    finally:
        run.close()

    if abs(tuned["hz"] / TARGET_HZ - 1) > TUNE_TOLERANCE:
        raise BenchError(f"tuned ring runs at {tuned['hz'] / 1e6:.2f} MHz after three tries")
    low, high = ring.last_steps(tuned["rises"], tuned["hz"])
    figures = {
        "band": band,
        "vctrl_v": vctrl,
        "ring_mhz": tuned["hz"] / 1e6,
        "step_min_ps": low * 1e12,
        "step_max_ps": high * 1e12,
        "step_error_ps": step_error(tuned["rises"], tuned["hz"]) * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"ring phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
