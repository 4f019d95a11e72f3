import numpy as np
from scipy import signal


def _as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1:
        raise ValueError(f"{name}: expected a flat bit list")
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name}: holds values other than 0 and 1")
    return bits.astype(np.int8)


def compare_bits(sent, decoded, min_bits=127):
    """Errors of the decoded bits at the one alignment that fits them best.

    Every decoded bit is compared, so a dropped or repeated bit shows as
    errors from there on instead of being realigned away.
    """
    sent = _as_bits(sent, "sent")
    decoded = _as_bits(decoded, "decoded")
    if decoded.size < min_bits:
        raise ValueError(f"only {decoded.size} decoded bits, need {min_bits}")
    if decoded.size > sent.size:
        raise ValueError("more bits decoded than sent")

    offsets = sent.size - decoded.size + 1
    errors = np.array([np.count_nonzero(sent[o:o + decoded.size] != decoded)
                       for o in range(offsets)])
    best = int(np.argmin(errors))
    return {"errors": int(errors[best]), "bits": int(decoded.size), "offset": best}


def read_columns(path, count):
    """Columns of an ngspice wrdata file; a short, ragged or non-numeric file raises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable simulator output ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != count:
        raise ValueError(f"{path}: expected {count} columns, got shape {data.shape}")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: holds non-finite values")
    return data.T


def sampling_margin(samples, bits, threshold=0.0):
    """Sampling margin (V): the smallest distance of any sample from the
    decision threshold, positive on the side of its own bit.

    Ones and zeros at v1 and v0 around a zero threshold give min(v1, -v0),
    half the opening of a symmetric eye. A sample on the wrong side makes the
    margin negative. The last axis of samples runs over the bits.
    """
    samples = np.asarray(samples, float)
    bits = _as_bits(bits, "bits")
    if samples.shape[-1] != bits.size or bits.size == 0:
        raise ValueError("samples and bits differ in length or are empty")
    if not np.isfinite(samples).all():
        raise ValueError("samples hold non-finite values")
    sign = 2.0 * bits - 1.0
    return np.min(sign * (samples - threshold), axis=-1)


def margin_at(times, volts, bit_edges, bits, offset, skip_bits=8):
    """Sampling margin of a waveform sampled at bit_edges + offset.

    offset is the time from each bit's launch to its sampling instant, one
    value for every bit or an array of them. Bits whose instant lies in the
    first skip_bits unit intervals of the record or beyond its end are left out.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    bits = _as_bits(bits, "bits")
    bit_edges = np.asarray(bit_edges, float)
    if times.size < 10 or times.size != volts.size or np.any(np.diff(times) <= 0):
        raise ValueError("waveform is empty, ragged or not monotonic in time")
    if bit_edges.size != bits.size or bits.size < 2:
        raise ValueError("bit edges and bits differ in length")
    instants = bit_edges + np.broadcast_to(np.asarray(offset, float), bit_edges.shape)
    ui = float(np.median(np.diff(bit_edges)))
    usable = (instants >= times[0] + skip_bits * ui) & (instants <= times[-1])
    if np.count_nonzero(usable) < 16 or len(set(bits[usable])) < 2:
        raise ValueError("too few bits of both values inside the waveform")
    return float(sampling_margin(np.interp(instants[usable], times, volts), bits[usable]))


def _nrz(bit_edges, bits, times):
    index = np.searchsorted(bit_edges, times, side="right") - 1
    level = np.where(index >= 0, 2.0 * bits[np.clip(index, 0, None)] - 1.0, 0.0)
    return np.where(times < bit_edges[-1], level, 0.0)


def eye(times, volts, bit_edges, bits, ui, skip_bits=8, steps=100, max_delay=60e-9):
    """Eye height (V) and width (UI) of a differential waveform.

    bit_edges are the launch times of bits. The channel delay is found by
    correlating the waveform with the sent pattern, the waveform is folded on
    the arrival time of each bit, and the opening is taken at every phase of
    the unit interval. Width is the contiguous open span around the best phase.
    margins holds the sampling margin at every phase, phase k sampled at
    delay + k ui / steps after each launch.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    bits = _as_bits(bits, "bits")
    bit_edges = np.asarray(bit_edges, float)
    if times.size < 10 or times.size != volts.size or np.any(np.diff(times) <= 0):
        raise ValueError("waveform is empty, ragged or not monotonic in time")
    if bit_edges.size != bits.size:
        raise ValueError("bit edges and bits differ in length")

    step = ui / steps
    grid = np.arange(times[0], times[-1], step)
    wave = np.interp(grid, times, volts)
    pattern = _nrz(bit_edges, bits, grid)
    score = signal.correlate(wave, pattern, mode="full", method="fft")
    lags = signal.correlation_lags(wave.size, pattern.size, mode="full")
    allowed = (lags >= 0) & (lags * step < max_delay)
    delay = lags[allowed][int(np.argmax(score[allowed]))] * step

    arrival = bit_edges + delay
    usable = (arrival >= times[0] + skip_bits * ui) & (arrival + ui <= times[-1])
    if np.count_nonzero(usable) < 16 or len(set(bits[usable])) < 2:
        raise ValueError("too few bits of both values inside the waveform")
    phases = np.arange(steps) * ui / steps
    samples = np.interp(arrival[usable][None, :] + phases[:, None], times, volts)
    ones = bits[usable] == 1
    opening = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    margins = sampling_margin(samples, bits[usable])

    best = int(np.argmax(opening))
    height = float(opening[best])
    found = {"delay": float(delay), "phase": best / steps, "margins": margins}
    if height <= 0:
        return {"height": height, "width": 0.0, **found}
    is_open = np.roll(opening > 0, -best)
    closed = np.flatnonzero(~is_open)
    if closed.size == 0:
        width = 1.0
    else:
        width = (closed[0] + (steps - closed[-1] - 1)) / steps
    return {"height": height, "width": float(width), **found}


def phase_steps(rise_times, period):
    """Smallest and largest step between adjacent phases, in seconds.

    rise_times[k] holds the rising crossings of phase k. Each crossing of
    phase k is paired with the next crossing of phase k+1 (phase 0 of the
    next cycle after the last phase); a pair further apart than half a period
    means a phase is missing or out of order.
    """
    count = len(rise_times)
    if count < 2:
        raise ValueError("need at least two phases")
    steps = []
    for k in range(count):
        here = np.asarray(rise_times[k], float)
        there = np.asarray(rise_times[(k + 1) % count], float)
        if here.size == 0 or there.size == 0:
            raise ValueError(f"phase {k} or its neighbour has no edge")
        for edge in here:
            later = there[there > edge]
            if later.size == 0:
                continue
            steps.append(later[0] - edge)
    steps = np.array(steps)
    if steps.size == 0 or steps.max() > period / 2:
        raise ValueError("phases are missing or out of order")
    return float(steps.min()), float(steps.max())


def energy_per_bit(times, supply_current, vdd, bit_rate, start, stop):
    """Energy per bit from the current of a supply source, ngspice's sign.

    ngspice reports a source's current flowing into its positive node, so a
    supply that delivers power reads negative.
    """
    times = np.asarray(times, float)
    current = np.asarray(supply_current, float)
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 2 or stop <= start:
        raise ValueError("no samples in the energy window")
    charge = np.trapezoid(current[window], times[window])
    power = -charge / (times[window][-1] - times[window][0]) * vdd
    if power <= 0:
        raise ValueError("supply delivers no power; current sign or node is wrong")
    return power / bit_rate


def ring_settling(rise_times, skip=1):
    """Last period of a ring (s), its change from the period before and the spread of the phases on it.

    rise_times[k] holds the rising crossings of phase k in time order. The
    first `skip` periods of every phase are left out, because the first cycle
    after a release is irregular, and each phase needs two periods beyond
    them. The last period is the median over the phases of each one's last
    period, and the period before likewise. change and spread are fractions
    of the last period.
    """
    if len(rise_times) < 2:
        raise ValueError("need at least two phases")
    previous, last = [], []
    for k, edges in enumerate(rise_times):
        edges = np.asarray(edges, float)
        if edges.ndim != 1 or not np.isfinite(edges).all():
            raise ValueError(f"phase {k}: edges are not a flat list of times")
        periods = np.diff(edges)
        if np.any(periods <= 0):
            raise ValueError(f"phase {k}: edges are out of order")
        periods = periods[skip:]
        if periods.size < 2:
            raise ValueError(f"phase {k} has {periods.size} periods after the first {skip}, two are needed")
        previous.append(periods[-2])
        last.append(periods[-1])
    period = float(np.median(last))
    return {"period": period, "change": (period - float(np.median(previous))) / period,
            "spread": float(np.ptp(last)) / period}


def ring_settled(settling, agree=2e-3, spread=0.01):
    """Whether two successive periods agree within `agree` and the phases within `spread`."""
    return abs(settling["change"]) <= agree and settling["spread"] <= spread


def error_pct(value, reference):
    """Distance of value from a positive reference, in % of the reference."""
    value, reference = float(value), float(reference)
    if not np.isfinite(value) or not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"no error of {value} against {reference}")
    return 100 * abs(value - reference) / reference


def mean_rate(edges, after=0.0):
    """Mean frequency (Hz) of the rising edges after `after`, first to last."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not an ordered flat list of times")
    edges = edges[edges > after]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges after {after:.3g} s, three are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def crossings(times, volts):
    """Zero crossings of a differential waveform, with +1 for rising and -1 for falling."""
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.size < 2 or times.size != volts.size or np.any(np.diff(times) <= 0):
        raise ValueError("waveform is empty, ragged or not monotonic in time")
    index = np.flatnonzero(np.signbit(volts[:-1]) != np.signbit(volts[1:]))
    fraction = volts[index] / (volts[index] - volts[index + 1])
    at = times[index] + fraction * (times[index + 1] - times[index])
    return at, np.where(volts[index + 1] > volts[index], 1, -1)


def crossing_delay(times, volts, bit_edges, bits, guess, ui):
    """Median time from a transition's launch to its zero crossing in the waveform.

    Each transition is matched to the crossing of its own direction nearest to
    its launch plus `guess`, within half a unit interval.
    """
    bits = _as_bits(bits, "bits")
    bit_edges = np.asarray(bit_edges, float)
    if bit_edges.size != bits.size:
        raise ValueError("bit edges and bits differ in length")
    at, direction = crossings(times, volts)
    delays = []
    for n in np.flatnonzero(np.diff(bits)) + 1:
        wanted = 1 if bits[n] else -1
        near = np.abs(at - bit_edges[n] - guess)
        near[direction != wanted] = np.inf
        k = int(np.argmin(near)) if near.size else -1
        if k >= 0 and near[k] <= ui / 2:
            delays.append(at[k] - bit_edges[n])
    if len(delays) < 8:
        raise ValueError(f"only {len(delays)} transitions found their crossing, eight are needed")
    return float(np.median(delays))


def far_end_timing(ring_hz, boundary, delay, ppm, lead_ui=0.0, align_bit=135):
    """Unit interval and first launch of a far end `ppm` faster than the ring's four bits a cycle.

    `boundary` is a decision instant of sampler 2, 7, 12 or 17 (its clock
    edge plus its decision delay under data), between fine phases 2 and 3 of
    the detector, and `delay` the time from launch to crossing at the sampler
    inputs. Bit `align_bit` crosses `lead_ui` unit intervals after the
    boundary when the data is faster (the crossings then move earlier through
    the run) and as far before it when slower. With the crossings centred on
    the boundary in the middle of the run, the detector's phase passes the
    picker's wrap while the lane runs even where the placement is some
    picoseconds off.
    """
    if ring_hz <= 0 or not np.isfinite(ring_hz) or not np.isfinite(boundary) or not np.isfinite(delay):
        raise ValueError("ring frequency, boundary and delay must be finite, the frequency positive")
    if ppm == 0:
        raise ValueError("a far end at the ring's own rate has no direction to drift")
    ui = 1 / (4 * ring_hz * (1 + ppm * 1e-6))
    slot = 1 / (4 * ring_hz)
    target = boundary + np.sign(ppm) * lead_ui * ui
    start = (target - delay - align_bit * ui) % slot
    return ui, start


def offset_ppm(ui, ring_hz):
    """How much faster the data runs than the ring's four bits a cycle, in ppm."""
    if ui <= 0 or ring_hz <= 0:
        raise ValueError("unit interval and ring frequency must be positive")
    return (1 / (ui * 4 * ring_hz) - 1) * 1e6


BOLTZMANN = 1.380649e-23


def integrated_noise(frequencies, density, low, high):
    """Rms (V) of a one-sided noise density (V/sqrt(Hz)) between low and high (Hz).

    The power is integrated over log frequency as density^2 f, so a 1/f
    density on a logarithmic grid is integrated exactly. The band must lie
    inside the record.
    """
    frequencies = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise ValueError("noise record is empty or ragged")
    if not (np.isfinite(frequencies).all() and np.isfinite(density).all()):
        raise ValueError("noise record holds non-finite values")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise ValueError("noise record is not a rising positive frequency axis with a density")
    if not 0 < low < high:
        raise ValueError(f"no band from {low} to {high} Hz")
    tolerance = 1e-9 * high
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] + tolerance:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the record")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate([[low], frequencies[inside], [high]])
    power = np.exp(2 * np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-30))))
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))


def sampler_noise(times, gm, start, width, temperature, gamma=1.0):
    """Input-referred rms noise (V) of a sampler whose input pair integrates from start for width.

    Each device's drain noise 4 k T gamma gm is integrated with the signal
    current gm v over the window, which gives for the differential input

        sigma^2 = 4 k T gamma / integral of gm dt.

    times and gm are the transient of one input device, temperature is in C.
    """
    times = np.asarray(times, float)
    gm = np.asarray(gm, float)
    if times.ndim != 1 or times.shape != gm.shape or times.size < 2:
        raise ValueError("gm record is empty or ragged")
    if not (np.isfinite(times).all() and np.isfinite(gm).all()) or np.any(np.diff(times) <= 0):
        raise ValueError("gm record is not finite and rising in time")
    if width <= 0 or start < times[0] or start + width > times[-1]:
        raise ValueError("integration window lies outside the gm record")
    if not temperature > -273.15 or gamma <= 0:
        raise ValueError("temperature or noise factor out of range")
    grid = np.linspace(start, start + width, 401)
    gain = np.trapezoid(np.interp(grid, times, gm), grid)
    if gain <= 0:
        raise ValueError("the input pair carries no gm over the window")
    return float(np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * gamma / gain))


def cycle_instants(rise_times):
    """Rising edges of every phase over one ring cycle, from ph0's last whole cycle, and the period (s).

    rise_times[k] holds the rising crossings of phase k in time order, and
    phase k + 1 follows phase k. The instants are relative to the ph0 edge
    that opens the cycle, and the period is the median last period.
    """
    count = len(rise_times)
    if count < 2:
        raise ValueError("need at least two phases")
    edges = []
    for k, phase in enumerate(rise_times):
        phase = np.asarray(phase, float)
        if phase.ndim != 1 or phase.size < 2 or not np.isfinite(phase).all() or np.any(np.diff(phase) <= 0):
            raise ValueError(f"phase {k}: needs two or more finite rising edges in order")
        edges.append(phase)
    period = float(np.median([phase[-1] - phase[-2] for phase in edges]))
    for opening in edges[0][-2::-1]:
        later = [phase[phase >= opening] for phase in edges]
        if any(phase.size == 0 for phase in later):
            continue
        instants = np.array([phase[0] for phase in later]) - opening
        steps = np.diff(np.append(instants, period))
        if np.all(steps > 0) and np.all(steps < period / 2):
            return instants, period
    raise ValueError("no ring cycle holds every phase once and in order")


def decision_delay(crossing_times, crossing_directions, clock_edges, decisions, reach):
    """Time from a sampler's clock edge to the instant its decision takes under data.

    decisions[k][n] is the level (1 or 0) that sampler k decided on at its
    edge clock_edges[k][n]. Each edge within `reach` of a data crossing is an
    event: a decision on the level after the crossing places the instant after
    the crossing, one on the level before places it ahead. The delay is the
    middle of the span that the fewest events contradict; a span that more
    than a tenth contradict, or fewer than 20 events, fail.
    """
    crossing_times = np.asarray(crossing_times, float)
    crossing_directions = np.asarray(crossing_directions)
    if crossing_times.size == 0 or crossing_times.size != crossing_directions.size:
        raise ValueError("crossings are empty or ragged")
    if len(clock_edges) != len(decisions) or not clock_edges:
        raise ValueError("clock edges and decisions differ in number of samplers")
    offsets, after = [], []
    for edges, decided in zip(clock_edges, decisions):
        edges = np.asarray(edges, float)
        decided = _as_bits(decided, "decisions")
        if edges.size != decided.size:
            raise ValueError("a sampler's edges and decisions differ in length")
        for edge, level in zip(edges, decided):
            k = int(np.argmin(np.abs(crossing_times - edge)))
            if abs(crossing_times[k] - edge) <= reach:
                offsets.append(crossing_times[k] - edge)
                after.append(level == (crossing_directions[k] > 0))
    if len(offsets) < 20:
        raise ValueError(f"{len(offsets)} decisions near a crossing, 20 are needed")
    offsets = np.asarray(offsets)
    after = np.asarray(after)
    order = np.argsort(offsets)
    offsets, after = offsets[order], after[order]
    # a delay between offsets[i - 1] and offsets[i] is contradicted by the
    # earlier crossings decided on the old level and the later ones on the new
    wrong = np.array([np.count_nonzero(after[i:]) + np.count_nonzero(~after[:i]) for i in range(offsets.size + 1)])
    best = np.flatnonzero(wrong == wrong.min())
    low = offsets[best[0] - 1] if best[0] > 0 else offsets[0] - reach
    high = offsets[best[-1]] if best[-1] < offsets.size else offsets[-1] + reach
    if wrong.min() > offsets.size / 10:
        raise ValueError(f"{wrong.min()} of {offsets.size} decisions contradict every delay")
    return float((low + high) / 2)


def _ordered_times(times, name):
    times = np.asarray(times, float)
    if times.ndim != 1 or not np.isfinite(times).all() or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: not an ordered flat list of times")
    return times


def decision_time(clock_edges, output_changes, period):
    """Longest time from a sampler's clock edge to its output's change (s), and the sampler that took it.

    clock_edges[k] and output_changes[k] are the rising clock edges and the
    output changes of sampler k. Every change is matched to the last clock
    edge before it; changes ahead of the first edge are left out, and a change
    more than half a period after its edge has no clock edge of its own and
    fails.
    """
    if len(clock_edges) != len(output_changes) or not clock_edges:
        raise ValueError("clock edges and output changes differ in number of samplers")
    worst, sampler = -np.inf, -1
    for k, (edges, changes) in enumerate(zip(clock_edges, output_changes)):
        edges = _ordered_times(edges, f"sampler {k} clock")
        changes = _ordered_times(changes, f"sampler {k} output")
        if edges.size == 0:
            raise ValueError(f"sampler {k} has no clock edge")
        changes = changes[changes > edges[0]]
        if changes.size == 0:
            continue
        delays = changes - edges[np.searchsorted(edges, changes) - 1]
        if delays.max() > period / 2:
            late = changes[int(np.argmax(delays))]
            raise ValueError(f"sampler {k} output changes at {late * 1e9:.3f} ns with no clock edge in the half period before")
        if delays.max() > worst:
            worst, sampler = float(delays.max()), k
    if sampler < 0:
        raise ValueError("no sampler output changes after a clock edge")
    return worst, sampler


def capture_margins(capture_edges, changes, period):
    """Worst setup and hold (s) of bits captured on capture_edges.

    changes[k] holds the change times of bit k. Setup is an edge minus the
    last change of any bit in the period before it, hold the first change in
    the period after it minus the edge. An edge with no change on one side
    does not bound that side.
    """
    capture_edges = _ordered_times(capture_edges, "capture edges")
    if capture_edges.size == 0 or not changes:
        raise ValueError("no capture edge or no bit")
    every = np.sort(np.concatenate([_ordered_times(bit, f"bit {k}") for k, bit in enumerate(changes)]))
    setup, hold = np.inf, np.inf
    for edge in capture_edges:
        before = every[(every > edge - period) & (every <= edge)]
        after = every[(every > edge) & (every <= edge + period)]
        if before.size:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise ValueError("no bit changes around the capture edges")
    return float(setup), float(hold)


def rate_drift_ppm(rise_times, start, stop, span):
    """Change of a ring's rate from [start, start + span] to [stop - span, stop], in ppm of the first.

    Each window's rate is the mean over the phases of each phase's mean rate
    in it, so a drift of the phases' spacing does not count.
    """
    if not rise_times or span <= 0 or stop - start < 2 * span:
        raise ValueError("need phases and two windows of positive span inside the record")
    early, late = [], []
    for k, edges in enumerate(rise_times):
        edges = _ordered_times(edges, f"phase {k}")
        early.append(mean_rate(edges[(edges >= start) & (edges <= start + span)]))
        late.append(mean_rate(edges[(edges >= stop - span) & (edges <= stop)]))
    return (np.mean(late) / np.mean(early) - 1) * 1e6


def supply_current(times, current, start, stop):
    """Mean current (A) through a supply meter between start and stop, positive into the block.

    A meter whose current does not flow into its block reads zero or
    negative, and fails.
    """
    times = np.asarray(times, float)
    current = np.asarray(current, float)
    if times.shape != current.shape or times.ndim != 1 or not np.isfinite(current).all():
        raise ValueError("current record is ragged or holds non-finite values")
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 2 or stop <= start:
        raise ValueError("no samples in the current window")
    mean = np.trapezoid(current[window], times[window]) / (times[window][-1] - times[window][0])
    if mean <= 0:
        raise ValueError(f"the meter reads {mean:.3g} A into its block; its sign or node is wrong")
    return float(mean)
