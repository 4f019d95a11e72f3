"""Eyes built from a pulse response by superposition.

The pulse h(t) is the receiver's answer to one symbol a = +1 launched at t = 0
on a grid of ui / STEPS. A pattern of symbols a_k = 2 b_k - 1 launched at t_k
gives

    v(t) = sum_k a_k h(t - t_k)

Over the periodic PRBS7 the value sampled at time t after the launch of bit n
is

    v_n(t) = sum_m a_(n - m) h(t + m ui),    m taken modulo 127.

The statistical eye adds a sampler offset, Gaussian input noise and Gaussian
random jitter of the sampling instant. The sampler is taken to integrate its
input evenly over an aperture window, so the pulse is first averaged over that
window, centred on the sampling instant:

    h_w(t) = (1 / w) integral of h over t - w / 2 to t + w / 2.

At each phase the level that the ones fall below with probability BER, and the
level that the zeros rise above with the same probability, are found, and
their sampling margin is taken against a threshold displaced by the offset in
either direction. Sampler k of twenty moved from its even place by d_k (UI)
samples at the phase plus d_k.
"""

import math

import numpy as np
from scipy import optimize, special

from benches.farend import prbs7
from benches.measure import margin_at, sampling_margin

STEPS = 100
PERIOD = 127
BER = 1e-12


def symbols(bits):
    return 2.0 * np.asarray(bits, float) - 1.0


def check_pulse(pulse, step, ui):
    pulse = np.asarray(pulse, float)
    if pulse.ndim != 1 or pulse.size < 4 * STEPS or not np.isfinite(pulse).all():
        raise ValueError("pulse must be a finite record of at least four unit intervals")
    if not math.isclose(ui / step, STEPS, rel_tol=1e-6):
        raise ValueError(f"pulse grid must hold {STEPS} points a unit interval")
    if pulse.max() <= 0:
        raise ValueError("pulse has no positive peak")
    return pulse


def superpose(pulse, step, bits, bit_edges, ui=1e-9):
    """Waveform (times, volts) of a bit pattern, the line held at bit 0 before the record."""
    pulse = check_pulse(pulse, step, ui)
    bits = np.asarray(bits)
    bit_edges = np.asarray(bit_edges, float)
    if bits.size != bit_edges.size or bits.size == 0:
        raise ValueError("bits and bit edges differ in length")
    ahead = int(math.ceil(pulse.size * step / ui))
    edges = np.concatenate([bit_edges[0] - ui * np.arange(ahead, 0, -1), bit_edges])
    levels = np.concatenate([np.full(ahead, symbols(bits[:1])[0]), symbols(bits)])
    start = edges[0]
    points = int(math.ceil((bit_edges[-1] + pulse.size * step - start) / step)) + 1
    impulses = np.zeros(points)
    np.add.at(impulses, np.rint((edges - start) / step).astype(int), levels)
    volts = np.convolve(impulses, pulse)[:points]
    times = start + step * np.arange(points)
    keep = times >= bit_edges[0]
    return times[keep], volts[keep]


def pattern_margin(pulse, step, bits, bit_edges, offset, ui=1e-9, skip_bits=8):
    """Noise-free sampling margin of a bit pattern sampled at bit_edges + offset."""
    times, volts = superpose(pulse, step, bits, bit_edges, ui)
    return margin_at(times, volts, bit_edges, bits, offset, skip_bits=skip_bits)


def periodic_samples(pulse, indices):
    """v_n at grid points `indices` after each launch, for the 127 bits of PRBS7.

    Returns the values (indices x 127) and the bits.
    """
    bits = prbs7(0x7F, PERIOD)
    indices = np.asarray(indices)
    folded = np.zeros((indices.size, PERIOD))
    low = -(indices.max() // STEPS) - 1
    high = (pulse.size - indices.min()) // STEPS + 1
    for m in range(low, high + 1):
        where = indices + STEPS * m
        valid = (where >= 0) & (where < pulse.size)
        folded[valid, m % PERIOD] += pulse[where[valid]]
    values = np.real(np.fft.ifft(np.fft.fft(folded, axis=1) * np.fft.fft(symbols(bits))[None, :], axis=1))
    return values, bits


def crossing_index(pulse):
    """Median crossing of the PRBS7 transitions, in grid points after launch."""
    peak = int(np.argmax(pulse))
    indices = np.arange(max(peak - STEPS, 0), peak + 1)
    values, bits = periodic_samples(pulse, indices)
    sign = symbols(bits)
    crossings = []
    for n in np.flatnonzero(bits != np.roll(bits, 1)):
        towards = sign[n] * values[:, n]
        wrong = np.flatnonzero(towards <= 0)
        if wrong.size == 0 or wrong[-1] == indices.size - 1:
            continue
        k = wrong[-1]
        crossings.append(indices[k] + towards[k] / (towards[k] - towards[k + 1]))
    if not crossings:
        raise ValueError("the pulse gives no eye crossing in the unit interval ahead of its peak")
    return float(np.median(crossings))


def level_at(values, weights, noise, ber, side):
    """Level that the samples of one bit value pass with probability ber.

    values holds the noise-free samples (jitter shifts x patterns) and weights
    their probabilities. side +1 is the ones (the level they fall below),
    side -1 the zeros.
    """
    log_weights = np.log(weights)
    target = math.log(ber)

    def excess(level):
        return special.logsumexp(log_weights + special.log_ndtr(side * (level - values) / noise)) - target

    low = values.min() - 30 * noise
    high = values.max() + 30 * noise
    return optimize.brentq(excess, low, high, xtol=1e-7)


def windowed(pulse, step, width):
    """The pulse averaged over a window of width (s) centred on each point; zero width returns it."""
    pulse = np.asarray(pulse, float)
    if not 0 <= width < pulse.size * step:
        raise ValueError(f"no window of {width:g} s on a record of {pulse.size * step:g} s")
    if width == 0:
        return pulse
    times = step * np.arange(pulse.size)
    area = np.concatenate([[0.0], np.cumsum((pulse[1:] + pulse[:-1]) / 2) * step])
    return (np.interp(times + width / 2, times, area) - np.interp(times - width / 2, times, area)) / width


def statistical_eye(pulse, step, ui=1e-9, offset=0.0, noise=1e-3, jitter=0.02, ber=BER, aperture=0.0):
    """Margin at every phase of the unit interval, from the median crossing.

    offset (V) is the sampler offset, noise (V rms) the input-referred noise,
    jitter (UI rms) the random jitter of the sampling instant and aperture (s)
    the width of the sampler's window. Phase k of the result lies k / STEPS UI
    after the crossing.
    """
    pulse = check_pulse(pulse, step, ui)
    if noise <= 0 or jitter < 0 or offset < 0:
        raise ValueError("noise must be positive, jitter and offset not negative")
    if not 0 <= aperture < ui:
        raise ValueError(f"an aperture of {aperture:g} s is not inside one unit interval")
    peak = float(pulse.max())
    pulse = windowed(pulse, step, aperture)
    crossing = crossing_index(pulse)
    start = int(math.floor(crossing))
    reach = int(math.ceil(8 * jitter * STEPS))
    indices = np.arange(start - reach, start + STEPS + reach + 1)
    values, bits = periodic_samples(pulse, indices)
    shifts = np.arange(-reach, reach + 1)
    if jitter > 0:
        spread = np.exp(-0.5 * (shifts / (jitter * STEPS)) ** 2)
    else:
        spread = (shifts == 0).astype(float)
    spread /= spread.sum()
    ones = bits == 1

    phases = np.arange(STEPS) / STEPS
    clean = np.empty(STEPS)
    margins = np.empty(STEPS)
    for k in range(STEPS):
        at = start + k + (crossing - start)
        centre = int(round(at)) - indices[0]
        window = values[centre - reach:centre + reach + 1]
        clean[k] = sampling_margin(values[centre], bits)
        levels = []
        for side, chosen in ((1, ones), (-1, ~ones)):
            samples = window[:, chosen]
            weights = np.repeat(spread[:, None], samples.shape[1], axis=1) / samples.shape[1]
            levels.append(level_at(samples.ravel(), weights.ravel(), noise, ber, side))
        margins[k] = min(sampling_margin(np.array(levels), np.array([1, 0]), threshold)
                         for threshold in (offset, -offset))
    return {"phases": phases, "margins": margins, "clean": clean,
            "crossing": crossing * step, "peak": peak}


def open_span(phases, margins):
    """Ends (UI from the crossing) of the open phases around the best one, or None."""
    best = int(np.argmax(margins))
    if margins[best] <= 0:
        return None
    low = best
    while low > 0 and margins[low - 1] > 0:
        low -= 1
    high = best
    while high < margins.size - 1 and margins[high + 1] > 0:
        high += 1
    return float(phases[low]), float(phases[high])


def fine_phase_margins(phases, margins, slots=5, deviations=None):
    """Margin at the samples of one unit interval with the crossing midway between two samples.

    deviations (UI) moves sampler k from its even place; fine phase k mod slots
    then takes the worst of its samplers.
    """
    wanted = (np.arange(slots) + 0.5) / slots
    if deviations is None:
        return np.interp(wanted, phases, margins)
    deviations = check_deviations(deviations, slots)
    places = wanted[np.arange(deviations.size) % slots] + deviations
    return np.interp(places, phases, margins).reshape(-1, slots).min(axis=0)


def check_deviations(deviations, slots):
    deviations = np.asarray(deviations, float)
    if deviations.ndim != 1 or deviations.size == 0 or deviations.size % slots:
        raise ValueError(f"sampling instants must come in whole sets of {slots}")
    if not np.isfinite(deviations).all() or np.abs(deviations).max() >= 0.5 / slots:
        raise ValueError("a sampling instant lies half a sample or more from its place")
    return deviations


def instant_deviations(instants, period, slots=5):
    """Distance (UI) of each sampling instant from an even grid of `slots` samples a UI.

    The ring's period is taken as len(instants) / slots UI, the loop holding it
    there on average, and the mean distance is taken out, since a shift common
    to every sampler only moves the phase the picker settles on.
    """
    instants = np.asarray(instants, float)
    if instants.ndim != 1 or instants.size < slots or instants.size % slots:
        raise ValueError(f"sampling instants must come in whole sets of {slots}")
    if not (np.isfinite(instants).all() and np.isfinite(period)) or period <= 0:
        raise ValueError("sampling instants or period are not finite")
    if instants[0] < 0 or np.any(np.diff(instants) <= 0) or instants[-1] >= period:
        raise ValueError("sampling instants are not one cycle in order")
    ui = period * slots / instants.size
    deviations = instants / ui - np.arange(instants.size) / slots
    return check_deviations(deviations - deviations.mean(), slots)


def sampled_span(span, deviations):
    """Span of picked phases (UI) whose samplers all fall inside the open span, or None."""
    if span is None:
        return None
    low, high = span[0] - np.min(deviations), span[1] - np.max(deviations)
    return (float(low), float(high)) if low <= high else None
