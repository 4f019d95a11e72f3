import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend  # noqa: E402
from benches.spice import (EDGE_S, SOURCE_OHMS, SPEED, BenchError, band_levels, cells, code_levels,  # noqa: E402
                           corner, held, ring_wires, rising_edges, run_ngspice, stepped, subcircuits)
from benches.measure import margin_at, read_columns  # noqa: E402
from model import eye, loop  # noqa: E402
from model.ring import acquire, hz_per_code, ring_model  # noqa: E402,F401

UI = 1e-9
CHANNEL = ROOT / "build" / "channel" / "channel.spice"
SLICE = ROOT / "circuits" / "rx_slice.spice"
PAD_OHMS = 50.0
PAD_CM = 1.2

PULSE_BIT = 1
PULSE_BITS = 64
PULSE_QUIET_S = 2e-9

RELEASE_S = 0.3e-9
MID_CODE = 16
# band 2 mid-code period guess, a sixth longer than the slow corner's 3.46 ns;
# other bands scale by the band step
RING_GUESS = 4.0e-9
RING_BAND_STEP = 1.2
# periods of codes 0 and 31 against the measured mid code, with some to spare
RING_CODE_SLOWER = {0: 1.7, 31: 1.0}
RING_START_S = 0.3e-9
RING_PERIODS = 2.3
RING_PHASES_NEEDED = 4
# no channel in this deck, so the step is bounded by the ring's edges alone
RING_MAX_STEP_S = 50e-12

DAC_FROM = 8
DAC_TO = 24
DAC_STEP_AT = 50e-9
DAC_STOP_S = 3.2e-6

APERTURE_SAMPLERS = 16
APERTURE_CLOCK_S = 0.6e-9
APERTURE_STOP_S = 1.6e-9
APERTURE_SLOPE = 1e9        # V/s, differential
APERTURE_LIMIT = 0.1        # V, differential

# not simulated: offset is the specification's bound on the worst of 20
# samplers, noise is assumed for the sampler and ctle together
OFFSET_V = 45e-3
NOISE_V = 1e-3
JITTER_UI = 0.02
JITTER_HZ = 10e3


def front_end(vdd):
    """Term, CTLE and bias loaded by the 20 samplers, their clocks held as a stopped ring holds them.

    Half the clocks are high, so half the samplers present an evaluating input
    pair and half a precharged one, as in a ring held in reset.
    """
    lines = [f"vsup vdd 0 {vdd}", "xterm padp padn 0 term", "xctle padp padn outp outn ictle vdd 0 ctle",
             "xbias ictle idac iring vdd 0 bias"]
    # idac and iring feed diode-connected mirrors in the slice; 10 kohm keeps their sources in saturation
    lines += ["ridac idac vdd 10k", "riring iring 0 10k"]
    lines += held("clkhigh", vdd, SOURCE_OHMS / 10) + held("clklow", 0.0, SOURCE_OHMS / 10)
    for k in range(20):
        clock = "clkhigh" if k < 10 else "clklow"
        lines.append(f"xsampler{k} outp outn {clock} q{k} qb{k} vdd 0 sampler")
    return lines


def steps(node, levels, times, source_ohms=SOURCE_OHMS):
    """A control input that takes levels[k] from times[k] on, through a source resistance."""
    points = [(0.0, levels[0])]
    for at, before, after in zip(times[1:], levels, levels[1:]):
        points += [(at, before), (at + EDGE_S, after)]
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return [f"v{node} {node}s 0 pwl({text})", f"r{node} {node}s {node} {source_ohms:g}"]


def whole_slice(vdd, code, bands, starts):
    """The slice top with quiet pads and a held code, the ring released from reset in bands[0].

    bands[k] is applied from starts[k] on.
    """
    samples = " ".join(f"s{k}" for k in range(20))
    codes = " ".join(f"d{k}" for k in range(5))
    lines = [f".include {SLICE}", f"vsup vdd 0 {vdd}",
             f"xslice padp padn band0 band1 {codes} rst {samples} ckl vdd 0 rx_slice"]
    lines += held("padp", PAD_CM, PAD_OHMS) + held("padn", PAD_CM, PAD_OHMS)
    for node, level in code_levels(code, vdd).items():
        lines += held(node, level)
    for bit, node in enumerate(("band0", "band1")):
        lines += steps(node, [vdd * ((band >> bit) & 1) for band in bands], [0.0] + list(starts[1:]))
    lines += stepped("rst", vdd, 0.0, RELEASE_S)
    return lines


def pulse_response(where, include, folder):
    """Differential CTLE output for one isolated bit, as h(t) after the bit's launch.

    h is half the step from the all-zero level, so a pattern of symbols
    a = 2 b - 1 gives sum a_k h(t - t_k).
    """
    if not CHANNEL.exists():
        raise BenchError(f"{CHANNEL} is missing; run make first")
    bits = np.zeros(PULSE_BITS, dtype=np.int8)
    bits[PULSE_BIT] = 1
    far, edges = farend.spice_lines(bits, ppm=0.0, start=0.0, nodes=("fp", "fn"))
    body = include + front_end(where["vdd"])
    body += [f".include {CHANNEL}", "xchannel fp fn padp padn 0 channel"] + far
    body += [SPEED, ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 5p {PULSE_BITS * UI:.4g} 0 20p",
             "wrdata pulse.txt v(outp)-v(outn) v(outp)+v(outn)", ".endc"]
    run_ngspice(folder, "pulse response of channel, term and ctle", body)

    times, difference, total = read_columns(folder / "pulse.txt", 3)
    launch = edges[PULSE_BIT]
    # the start of the record carries the settling of the operating point into the transient
    before = (times > PULSE_QUIET_S) & (times < launch + 10 * UI)
    if np.count_nonzero(before) < 10:
        raise BenchError("pulse record holds no baseline ahead of the pulse")
    if np.ptp(difference[before]) > 1e-3:
        raise BenchError("ctle output moves before the pulse can arrive")
    base = float(np.median(difference[before]))
    grid = np.arange(0.0, times[-1] - launch, UI / eye.STEPS)
    pulse = (np.interp(launch + grid, times, difference) - base) / 2
    return {"step": UI / eye.STEPS, "pulse": pulse, "common_mode": float(np.median(total[before]) / 2)}


def ring_run(where, include, code, segments, folder):
    """Ring frequency (Hz) at one code over bands in turn, from one transient.

    segments holds (band, duration) pairs. The reset is released in the first
    band, and each later band is switched in at the end of the one before.
    Within a segment the first cycle is left out, because after the release at
    the slow corner its steps run 15 % apart, and the frequency is the median
    period of the phases from there on. A band where fewer than
    RING_PHASES_NEEDED phases complete such a period comes back as None.
    """
    vdd = where["vdd"]
    bands = [band for band, _ in segments]
    starts = RELEASE_S + np.concatenate([[0.0], np.cumsum([length for _, length in segments])])
    waves = " ".join(f"v(xslice.ph{k})" for k in range(20))
    body = include + whole_slice(vdd, code, bands, starts)
    body += [SPEED, ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 5p {starts[-1]:.4g} 0 {RING_MAX_STEP_S:.3g}", f"wrdata ring.txt {waves}", ".endc"]
    run_ngspice(folder, f"ring frequency at code {code}, bands {bands}", body)

    columns = read_columns(folder / "ring.txt", 21)
    found = {}
    for band, begin, end in zip(bands, starts, starts[1:]):
        window = (columns[0] >= begin + EDGE_S) & (columns[0] <= end)
        edges = [rising_edges(columns[0][window], phase[window], vdd / 2) for phase in columns[1:]]
        if min(rises.size for rises in edges) == 0:
            found[band] = None
            continue
        started = max(rises[0] for rises in edges)
        periods = np.concatenate([np.diff(rises)[rises[:-1] >= started] for rises in edges])
        if periods.size < RING_PHASES_NEEDED:
            found[band] = None
            continue
        middle = np.median(periods)
        inner = np.percentile(periods, [25, 75])
        if inner[0] < 0.99 * middle or inner[1] > 1.01 * middle:
            raise BenchError(f"band {band} code {code}: phases disagree on the period")
        found[band] = 1 / middle
    return found


def ring_code(where, include, code, guesses, folder):
    """Every band at one code, with each band given RING_PERIODS guessed periods.

    Bands left short run once more, alone, at twice the length.
    """
    def length(period):
        return RING_START_S + RING_PERIODS * period

    found = ring_run(where, include, code, [(band, length(guess)) for band, guess in guesses.items()], folder)
    short = [band for band, hz in found.items() if hz is None]
    if short:
        found.update(ring_run(where, include, code, [(band, length(2 * guesses[band])) for band in short],
                              folder / "again"))
    missing = [band for band, hz in found.items() if hz is None]
    if missing:
        raise BenchError(f"ring shows no settled period at code {code} in bands {missing}")
    return found


def ring_points(where, include, folder):
    """Codes 0, 16 and 31 of every band, one transient a code, the mid code first to size the others."""
    mids = {band: RING_GUESS * RING_BAND_STEP ** (2 - band) for band in range(4)}
    found = {(band, MID_CODE): hz for band, hz in ring_code(where, include, MID_CODE, mids,
                                                           folder / f"code{MID_CODE}").items()}
    for code, slower in RING_CODE_SLOWER.items():
        guesses = {band: slower / found[(band, MID_CODE)] for band in range(4)}
        for band, hz in ring_code(where, include, code, guesses, folder / f"code{code}").items():
            found[(band, code)] = hz
    return found


def dac_filter(where, include, folder):
    """DAC step (V per code at vctrl) and filter time constant, from a code step.

    The ring is held in reset, so vctrl carries its own load while the ring
    stays quiet. The settled levels give the step, and the time constant is
    the slope of log |v - v_end| between 90 % and 10 % of the change.
    """
    vdd = where["vdd"]
    phases = " ".join(f"ph{k}" for k in range(20))
    body = include + [f"vsup vdd 0 {vdd}", "xbias ictle idac iring vdd 0 bias", "rictle ictle 0 10k",
                      "xdac d0 d1 d2 d3 d4 dacout idac vdd 0 dac", "xfilter dacout vctrl 0 filter",
                      f"xring vctrl band0 band1 iring rst {phases} cka ckb ckl vdd 0 ring"] + ring_wires()
    for node, level in band_levels(2, vdd).items():
        body += held(node, level)
    body += held("rst", vdd)
    before, after = code_levels(DAC_FROM, vdd), code_levels(DAC_TO, vdd)
    for node in before:
        body += stepped(node, before[node], after[node], DAC_STEP_AT)
    body += [".control", "set num_threads=1", "set wr_singlescale",
             f"tran 1n {DAC_STOP_S:.4g} 0 5n", "wrdata filter.txt v(vctrl)", ".endc"]
    run_ngspice(folder, "dac code step into the filter", body)

    times, vctrl = read_columns(folder / "filter.txt", 2)
    start = float(np.interp(DAC_STEP_AT, times, vctrl))
    end = float(vctrl[-1])
    change = end - start
    if change <= 0:
        raise BenchError("vctrl does not rise with the code")
    late = times > times[-1] - 0.1 * (times[-1] - DAC_STEP_AT)
    if np.ptp(vctrl[late]) > 0.01 * change:
        raise BenchError("vctrl has not settled by the end of the step run")
    rest = np.abs(end - vctrl)
    window = (times > DAC_STEP_AT + EDGE_S) & (rest < 0.9 * change) & (rest > 0.1 * change)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few points on the filter's settling")
    slope = np.polyfit(times[window], np.log(rest[window]), 1)[0]
    return {"dac_step_v": change / (DAC_TO - DAC_FROM), "tau": -1 / slope}


def clock_buffer():
    """The ring's phase buffer from its schematic, renamed, since an extracted ring is flat and keeps none."""
    text = subcircuits((ROOT / "circuits" / "ring.spice").read_text())["ring_phasebuf"]
    return re.sub(r"^\.subckt\s+ring_phasebuf\b", ".subckt clock_buffer", text, flags=re.IGNORECASE)


def aperture_round(where, include, offsets, common_mode, folder):
    """Decision of samplers fed ramps crossing zero at `offsets` from the source clock edge."""
    vdd = where["vdd"]
    body = include + [clock_buffer(), f"vsup vdd 0 {vdd}"]
    body += stepped("clk", 0.0, vdd, APERTURE_CLOCK_S - EDGE_S / 2)
    reach = APERTURE_LIMIT / APERTURE_SLOPE
    for index, offset in enumerate(offsets):
        cross = APERTURE_CLOCK_S + offset
        for side, sign in (("p", 1), ("n", -1)):
            low = common_mode - sign * APERTURE_LIMIT / 2
            high = common_mode + sign * APERTURE_LIMIT / 2
            body += [f"vin{side}{index} in{side}{index}s 0 pwl(0 {low:.6g} {cross - reach:.6g} {low:.6g}"
                     f" {cross + reach:.6g} {high:.6g})",
                     f"rin{side}{index} in{side}{index}s in{side}{index} 200"]
        body += [f"xbuf{index} clk ck{index} tap{index} vdd 0 clock_buffer", f"cw_ck{index} ck{index} 0 9f",
                 f"xsampler{index} inp{index} inn{index} ck{index} q{index} qb{index} vdd 0 sampler"]
    outputs = " ".join(f"v(q{index})" for index in range(len(offsets)))
    body += [".control", "set num_threads=1", "set wr_singlescale",
             f"tran 2p {APERTURE_STOP_S:.4g}", f"wrdata aperture.txt v(ck0) {outputs}", ".endc"]
    run_ngspice(folder, "sampler aperture", body)

    columns = read_columns(folder / "aperture.txt", len(offsets) + 2)
    edge = rising_edges(columns[0], columns[1], vdd / 2)
    if edge.size != 1:
        raise BenchError(f"sampler clock shows {edge.size} rising edges, expected one")
    final = columns[2:, -1]
    if np.any(np.abs(final - vdd / 2) < 0.3 * vdd):
        raise BenchError("a sampler output is left undecided")
    return edge[0], final > vdd / 2


def aperture(where, include, common_mode, folder):
    """Time from the sampler clock pin's mid-swing to the instant the sampler decides on.

    A ramp that crosses zero before that instant reads as a one. A coarse
    round brackets the instant, a fine round places it.
    """
    coarse = np.linspace(-100e-12, 400e-12, APERTURE_SAMPLERS)
    clock, ones = aperture_round(where, include, coarse, common_mode, folder / "coarse")
    last = np.flatnonzero(ones)
    if last.size == 0 or last[-1] == coarse.size - 1 or not ones[:last[-1] + 1].all():
        raise BenchError("the coarse aperture round does not bracket one decision flip")
    fine = np.linspace(coarse[last[-1]], coarse[last[-1] + 1], APERTURE_SAMPLERS)
    _, ones = aperture_round(where, include, fine, common_mode, folder / "fine")
    last = np.flatnonzero(ones)
    if last.size == 0 or not ones[:last[-1] + 1].all() or ones[last[-1] + 1:].any():
        raise BenchError("the fine aperture round does not show one decision flip")
    if last[-1] == fine.size - 1:
        instant = fine[-1]
    else:
        instant = (fine[last[-1]] + fine[last[-1] + 1]) / 2
    return APERTURE_CLOCK_S + instant - clock


def measure_blocks(where, include, folder):
    """Block figures at the corner: pulse, ring, DAC step, filter and sampler aperture."""
    found = pulse_response(where, include, folder / "pulse")
    found["ring"] = ring_points(where, include, folder / "ring")
    found.update(dac_filter(where, include, folder / "filter"))
    found["aperture"] = aperture(where, include, found["common_mode"], folder / "aperture")
    return found


def run_model(found):
    """The statistical eye and the loop on the measured blocks; figures and what the plots need."""
    table = ring_model(found["ring"])
    band, code = acquire(table)
    stat = eye.statistical_eye(found["pulse"], found["step"], UI, OFFSET_V, NOISE_V, JITTER_UI)
    span = eye.open_span(stat["phases"], stat["margins"])
    gain = hz_per_code(table, band, code)
    unity, margin = loop.phase_margin(gain, found["tau"])

    figures = {"pulse_peak_mv": stat["peak"] * 1e3}
    for slot, value in enumerate(eye.fine_phase_margins(stat["phases"], stat["margins"])):
        figures[f"margin_phase{slot}_mv"] = value * 1e3
    figures["margin_best_mv"] = stat["margins"].max() * 1e3
    figures["eye_open_ui"] = 0.0 if span is None else span[1] - span[0]
    figures.update({f"band{b}_mid_mhz": table[b, 16] / 1e6 for b in range(4)})
    figures.update({f"ring_band{b}_code{c}_mhz": hz / 1e6 for (b, c), hz in sorted(found["ring"].items())})
    figures.update({"band": band, "code": code, "ring_mhz": table[band, code] / 1e6,
                    "hz_per_code": gain, "dac_step_mv": found["dac_step_v"] * 1e3,
                    "filter_tau_ns": found["tau"] * 1e9, "aperture_ps": found["aperture"] * 1e12,
                    "loop_unity_khz": unity / 1e3, "loop_phase_margin_deg": margin})

    # a closed eye leaves no phase to sample, so nothing passes and the tolerance is zero
    model = loop.Loop(table, band, code, found["tau"], span=span or (0.5, 0.5))
    figures["jtol_uipp"] = 0.0 if span is None else loop.tolerance(model, JITTER_HZ)
    settled = loop.settled_fill(model)
    figures["fill_min"] = settled["fill_min"]
    figures["fill_max"] = settled["fill_max"]
    kept = {"table": table.tolist(), "band": band, "code": code, "tau": found["tau"],
            "span": span, "phases": stat["phases"].tolist(), "margins": stat["margins"].tolist(),
            "clean": stat["clean"].tolist(), "crossing": stat["crossing"]}
    return figures, kept


def margin_comparison(found, times, volts, bits, bit_edges, offset=None):
    """Sampling margin of the lane's waveform and of the model for the same bits and instants.

    offset is the time from each bit's launch to its sampling instant. By
    default it is the model's median crossing plus half a UI, where the picker
    samples when the crossing falls midway between two samples.
    """
    if offset is None:
        offset = eye.crossing_index(found["pulse"]) * found["step"] + UI / 2
    model = eye.pattern_margin(found["pulse"], found["step"], bits, bit_edges, offset, UI)
    lane = margin_at(times, volts, bit_edges, bits, offset)
    if model <= 0:
        raise BenchError(f"the model's margin is {model * 1e3:.3g} mV, so no agreement can be stated")
    return {"margin_lane_mv": lane * 1e3, "margin_model_mv": model * 1e3,
            "margin_error_pct": 100 * abs(lane - model) / model}


def retiming(where, include, band, code, folder):
    try:
        from benches.retiming import retiming_margins
    except ImportError as missing:
        raise BenchError(f"no retiming margins: {missing}") from None
    return retiming_margins(where, include, band, code, folder)


def main():
    where = corner()
    include = cells(where, [])
    found = measure_blocks(where, include, where["dir"])
    figures, kept = run_model(found)
    (where["dir"] / "model.json").write_text(json.dumps(kept))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in retiming(where, include, figures["band"], figures["code"], where["dir"] / "retiming").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"blocks bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
