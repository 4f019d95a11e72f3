"""Phase-domain model of the hybrid loop.

Phases are in UI. The data phase runs at the far end's bit rate with its
offset, down-spread and sinusoidal jitter, and the ring phase runs at four UI
per ring cycle (twenty samples, five a bit). Their difference x is what the
elastic FIFO absorbs, so the fill is 32 + x. Once a window of 8 UI the loop
takes

    code  = clamp(base + ((fill - 32 + 2^(shift - 1)) >>> shift), 0, 31)
    code' = code, LATENCY later, through the RC filter 1 / (1 + s tau)
    f     = ring(band, code')

and the linear open-loop gain is

    L(s) = 4 K / 2^shift  exp(-s LATENCY) / ((1 + s tau) s)

with K the ring's Hz per code. The fine-phase detector finds the crossing
position of each window to one fifth of a UI, no more than two fifths away
from the last, and the picker samples two fifths later, so each bit is
sampled at some phase after its own crossing. The lane tolerates a jitter
when the fill stays inside the usable FIFO and every bit is sampled inside the
span of phases that the 1e-12 statistical eye leaves open.
"""

from dataclasses import dataclass, field

import numpy as np

BIT_RATE = 1e9
WINDOW_UI = 8
SLOTS = 5
FILL_CENTRE = 32
FILL_LOW = 8
FILL_HIGH = 55
SPREAD_CYCLES = 4096
LOGIC_LATENCY = 76e-9       # s, samples to DAC code, worst window alignment of the RTL


@dataclass
class Loop:
    ring: np.ndarray            # Hz, 4 bands x 32 codes
    band: int
    base: int
    tau: float                  # s, filter time constant
    latency: float = LOGIC_LATENCY
    shift: int = 3
    track_base: bool = True
    span: tuple = (0.1, 0.9)    # UI after the crossing left open by the eye
    step: float = field(init=False)

    def __post_init__(self):
        self.ring = np.asarray(self.ring, float)
        if self.ring.shape != (4, 32) or not np.all(self.ring > 0):
            raise ValueError("ring table must be 4 x 32 positive frequencies")
        if not 0 <= self.base <= 31 or not 0 <= self.band <= 3:
            raise ValueError("band or base code out of range")
        self.step = WINDOW_UI / BIT_RATE

    def frequency(self, code):
        codes = np.arange(32)
        return np.exp(np.interp(code, codes, np.log(self.ring[self.band])))

    def hz_per_code(self, code=None):
        code = self.base if code is None else code
        low, high = max(code - 1, 0), min(code + 1, 31)
        return (self.ring[self.band, high] - self.ring[self.band, low]) / (high - low)


def open_loop(frequency, hz_per_code, tau, latency=LOGIC_LATENCY, shift=3):
    s = 2j * np.pi * np.asarray(frequency, float)
    return 4 * hz_per_code / 2 ** shift * np.exp(-s * latency) / ((1 + s * tau) * s)


def error_transfer(frequency, hz_per_code, tau, latency=LOGIC_LATENCY, shift=3):
    """Fill excursion per UI of input jitter, 1 / (1 + L)."""
    return 1 / (1 + open_loop(frequency, hz_per_code, tau, latency, shift))


def phase_margin(hz_per_code, tau, latency=LOGIC_LATENCY, shift=3):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the linear loop."""
    grid = np.geomspace(1e3, 1e9, 20001)
    gain = open_loop(grid, hz_per_code, tau, latency, shift)
    crossing = np.flatnonzero(np.abs(gain) < 1)
    if crossing.size == 0:
        raise ValueError("the loop gain never falls below one")
    k = crossing[0]
    return float(grid[k]), float(180 + np.degrees(np.angle(gain[k])))


def down_spread(times, rate, depth):
    """Fractional frequency offset of a triangular down-spread, 0 to -depth."""
    phase = (np.asarray(times) * rate) % 1.0
    return -depth * (1 - np.abs(2 * phase - 1))


def spread_phase(times, rate, depth):
    """Integral of down_spread (s), exact for the triangle."""
    period = 1.0 / rate
    cycles, rest = np.divmod(np.asarray(times, float), period)
    half = period / 2
    rising = np.minimum(rest, half)
    falling = np.maximum(rest - half, 0.0)
    area = (depth / half) * (rising ** 2 / 2) + (depth * falling - (depth / half) * falling ** 2 / 2)
    whole = depth * period / 2
    return -(cycles * whole + area)


@dataclass
class Stimulus:
    jitter_uipp: np.ndarray     # one lane of the simulation each
    jitter_hz: float
    jitter_phase: np.ndarray    # radians, one per lane
    spread_hz: float = 31.5e3
    spread_depth: float = 5000e-6
    offset_ppm: float = 300.0


def simulate(loop, stimulus, duration, settle):
    """Run the loop; per lane the fill range and the sampling phases seen after `settle`.

    Returns fill_min, fill_max (bits) and phase_min, phase_max (UI after the
    crossing), each an array over the lanes.
    """
    amplitude = np.asarray(stimulus.jitter_uipp, float) / 2
    start_phase = np.asarray(stimulus.jitter_phase, float)
    if amplitude.shape != start_phase.shape or amplitude.ndim != 1:
        raise ValueError("one jitter phase per amplitude")
    lanes = amplitude.size
    steps = int(np.ceil(duration / loop.step))
    delay = int(round(loop.latency / loop.step))
    judged_from = int(settle / loop.step)
    if not 0 <= judged_from < steps:
        raise ValueError("settling must end inside the run")
    decay = 1 - np.exp(-loop.step / loop.tau)
    rate = BIT_RATE * (1 + stimulus.offset_ppm * 1e-6)
    log_ring = np.log(loop.ring[loop.band])
    codes = np.arange(32)
    scale = 2.0 ** loop.shift
    half = scale / 2

    # far end's phase, one window a step
    starts = np.arange(steps + 1) * loop.step
    spread = rate * spread_phase(starts, stimulus.spread_hz, stimulus.spread_depth)
    tone = amplitude[None, :] * np.sin(2 * np.pi * stimulus.jitter_hz * starts[:, None] + start_phase[None, :])
    far_step = rate * loop.step + np.diff(spread)[:, None] + np.diff(tone, axis=0)

    # loop, one window a step
    x = np.zeros(lanes)
    filtered = np.full(lanes, float(loop.base))
    base = np.full(lanes, float(loop.base))
    pending = [base.copy() for _ in range(delay)]
    correction_sum = np.zeros(lanes)
    history = np.empty((steps, lanes))
    rings = np.empty((steps, lanes))
    fills = np.empty((steps, lanes))
    for n in range(steps):
        error = np.floor(x + 0.5)
        correction = np.floor((error + half) / scale)
        code = np.minimum(np.maximum(base + correction, 0), 31)

        # base code follows the correction averaged over a spread period
        if loop.track_base:
            correction_sum += correction
            if (n + 1) % SPREAD_CYCLES == 0:
                mean = correction_sum / SPREAD_CYCLES
                base = np.minimum(np.maximum(base + np.where(np.abs(mean) >= 1, np.sign(mean), 0), 0), 31)
                correction_sum[:] = 0

        pending.append(code)
        filtered += (pending.pop(0) - filtered) * decay
        ring_hz = np.exp(np.interp(filtered, codes, log_ring))
        history[n] = x
        rings[n] = ring_hz
        fills[n] = FILL_CENTRE + error
        x = x + far_step[n] - 4 * ring_hz * loop.step

    judged = slice(judged_from, steps)
    result = {"fill_min": fills[judged].min(axis=0), "fill_max": fills[judged].max(axis=0)}
    result.update(picker_phases(loop, stimulus, history, rings, amplitude, start_phase, rate, judged_from))
    return result


def picker_phases(loop, stimulus, history, rings, amplitude, start_phase, rate, judged_from, chunk=2048):
    """Earliest and latest sampling phase after the crossing, over the judged windows."""
    steps, lanes = history.shape
    bit_times = np.arange(WINDOW_UI) / BIT_RATE
    omega = 2 * np.pi * stimulus.jitter_hz
    phase_min = np.full(lanes, np.inf)
    phase_max = np.full(lanes, -np.inf)
    for first in range(judged_from, steps, chunk):
        span = slice(first, min(first + chunk, steps))
        starts = np.arange(span.start, span.stop) * loop.step
        window = starts[:, None] + bit_times[None, :]
        spread = rate * (spread_phase(window, stimulus.spread_hz, stimulus.spread_depth)
                         - spread_phase(starts, stimulus.spread_hz, stimulus.spread_depth)[:, None])
        angle = omega * starts[:, None] + start_phase[None, :]
        tone = amplitude[None, :, None] * (
            np.sin(angle)[:, :, None] * (np.cos(omega * bit_times) - 1)[None, None, :]
            + np.cos(angle)[:, :, None] * np.sin(omega * bit_times)[None, None, :])
        drift = (rate - 4 * rings[span])[:, :, None] * bit_times[None, None, :]
        ahead = history[span][:, :, None] + drift + spread[:, None, :] + tone
        # data ahead of the ring moves its crossings earlier on the sample grid
        position = np.mod(-ahead, 1.0)
        around = np.mod(position - position[:, :, :1] + 0.5, 1.0) - 0.5
        mean = np.mod(position[:, :, 0] + around.mean(axis=2), 1.0)
        found = (np.floor(mean * SLOTS).astype(int) + 1) % SLOTS
        sample = ((found + 2) % SLOTS) / SLOTS
        phase = np.mod(sample[:, :, None] - position, 1.0)
        phase_min = np.minimum(phase_min, phase.min(axis=(0, 2)))
        phase_max = np.maximum(phase_max, phase.max(axis=(0, 2)))
    return {"phase_min": phase_min, "phase_max": phase_max}


def passes(loop, result):
    low, high = loop.span
    return ((result["fill_min"] >= FILL_LOW) & (result["fill_max"] <= FILL_HIGH)
            & (result["phase_min"] >= low) & (result["phase_max"] <= high))


def run_length(jitter_hz, spread_hz):
    """Settling and whole duration (s): two spread periods to settle, then two of each tone."""
    settle = 2 / spread_hz
    return settle, settle + max(2 / jitter_hz, 2 / spread_hz)


def tolerance(loop, jitter_hz, spread_rates=(30e3, 33e3), phases=(0.0, np.pi / 2),
              low=0.05, high=5000.0, points=36, refine=12, offset_ppm=300.0):
    """Largest sinusoidal jitter (UIpp) that passes at every spread rate and jitter phase.

    A geometric grid from low to high is run first, then a linear grid between
    the last amplitude that passed and the first that failed. Returns 0 when
    the smallest amplitude fails.
    """
    grid = np.geomspace(low, high, points)
    found = _last_pass(loop, jitter_hz, spread_rates, phases, grid, offset_ppm)
    if found is None:
        return 0.0
    if found == grid.size - 1:
        return float(grid[-1])
    fine = np.linspace(grid[found], grid[found + 1], refine + 2)
    return float(fine[_last_pass(loop, jitter_hz, spread_rates, phases, fine, offset_ppm)])


def _last_pass(loop, jitter_hz, spread_rates, phases, amplitudes, offset_ppm):
    ok = np.ones(amplitudes.size, dtype=bool)
    for rate in spread_rates:
        settle, duration = run_length(jitter_hz, rate)
        lanes = np.repeat(amplitudes, len(phases))
        starts = np.tile(np.asarray(phases, float), amplitudes.size)
        stimulus = Stimulus(lanes, jitter_hz, starts, spread_hz=rate, offset_ppm=offset_ppm)
        result = simulate(loop, stimulus, duration, settle)
        ok &= passes(loop, result).reshape(amplitudes.size, len(phases)).all(axis=1)
    failed = np.flatnonzero(~ok)
    last = (failed[0] if failed.size else amplitudes.size) - 1
    return None if last < 0 else int(last)


def settled_fill(loop, spread_rates=(30e3, 33e3), offset_ppm=300.0):
    """Fill range (bits) with the down-spread and offset alone, after settling."""
    lows, highs, phases = [], [], []
    for rate in spread_rates:
        settle, duration = run_length(rate, rate)
        stimulus = Stimulus(np.zeros(1), 10e3, np.zeros(1), spread_hz=rate, offset_ppm=offset_ppm)
        result = simulate(loop, stimulus, duration, settle)
        lows.append(result["fill_min"][0])
        highs.append(result["fill_max"][0])
        phases += [result["phase_min"][0], result["phase_max"][0]]
    return {"fill_min": float(min(lows)), "fill_max": float(max(highs)),
            "phase_min": float(min(phases)), "phase_max": float(max(phases))}
