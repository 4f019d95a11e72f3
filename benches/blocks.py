import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend  # noqa: E402
from benches.spice import (EDGE_S, SOURCE_OHMS, SPEED, BenchError, band_levels, cells, code_levels,  # noqa: E402
                           corner, held, quiet_slice_lines, ring_wires, rising_edges, run_ngspice,
                           Session, SIMULATIONS_AT_ONCE, stepped, subcircuits)
from benches.measure import (cycle_instants, integrated_noise, margin_at, read_columns,  # noqa: E402
                             ring_settled, ring_settling, sampler_noise)
from model import eye, loop  # noqa: E402
from model.ring import (BANDS, CODES, MID_CODE, TARGET_HZ, acquire, across_target, choose_band,  # noqa: E402,F401
                        hz_per_code, ring_model)

UI = 1e-9
CHANNEL = ROOT / "build" / "channel" / "channel.spice"
SLICE = ROOT / "circuits" / "rx_slice.spice"

PULSE_BIT = 1
PULSE_BITS = 64
PULSE_QUIET_S = 2e-9

RELEASE_S = 0.3e-9
# the lane's step; at 50 ps the extracted ring ran 0.6 % slower than at 20 ps
# (tt, band 2, code 11), and 10 ps moved it by 0.08 % more
RING_MAX_STEP_S = 20e-12
# a point runs until two successive periods agree, checked every RING_CHECK_S
RING_CHECK_S = 1e-9
RING_LIMIT_S = 150e-9
RING_ROUNDS = 4

DAC_FROM = 8
DAC_TO = 24
DAC_STEP_AT = 50e-9
DAC_STOP_S = 3.2e-6

APERTURE_SAMPLERS = 16
APERTURE_CLOCK_S = 0.6e-9
APERTURE_STOP_S = 1.6e-9
APERTURE_SLOPE = 1e9        # V/s, differential
APERTURE_LIMIT = 0.1        # V, differential

# front-end noise band and the quiet sampler
NOISE_BAND = (10e3, 10e9)
NOISE_POINTS_PER_DECADE = 20
QUIET_INPUT_V = 1e-3
QUIET_STOP_S = 1.2e-9

# not simulated: offset is the specification's bound on the worst of 20
# samplers, gamma the thermal noise factor of the sampler's input pair
OFFSET_V = 45e-3
GAMMA = 1.0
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


class RingSession(Session):
    """The slice deck with quiet pads in one ngspice process, fed (band, code) points in turn.

    Each point is a transient of its own from the ring's release, paused every
    RING_CHECK_S and resumed until two successive periods agree. Expanding the
    slice deck costs about 30 CPU seconds, most of it in the retimer's cells,
    so the points share one process.
    """

    def __init__(self, where, include, folder):
        self.vdd = where["vdd"]
        self.points = 0
        self.instants = {}
        body = include + quiet_slice_lines(self.vdd, 0, MID_CODE, RELEASE_S)
        # a stop on time set before the last pause is refused, a stop on this node is not
        body += ["vtimer timer 0 pwl(0 0 1 1e9)", SPEED, ".control", "set num_threads=1", "set wr_singlescale",
                 ".endc"]
        super().__init__(folder, "ring points", body)
        self.batch([])

    def edges(self):
        waves = " ".join(f"v(xslice.ph{k})" for k in range(20))
        self.batch([f"wrdata ring.txt {waves}"])
        columns = read_columns(self.folder / "ring.txt", 21)
        return columns[0][-1], [rising_edges(columns[0], wave, self.vdd / 2, after=RELEASE_S)
                                for wave in columns[1:]]

    def point(self, band, code):
        """Settled ring frequency (Hz) at one band and code; the phase edges of its last cycle go to instants."""
        levels = {**band_levels(band, self.vdd), **code_levels(code, self.vdd)}
        commands = ["destroy all"] if self.points else []
        self.points += 1
        commands += [f"alter v{node} dc = {level:.6g}" for node, level in levels.items()]
        stop = RELEASE_S + RING_CHECK_S
        self.batch(commands + ["delete all", f"stop when v(timer) > {stop * 1e9:.6g}",
                              f"tran 5p {RING_LIMIT_S:.4g} 0 {RING_MAX_STEP_S:.3g}"])
        while True:
            reached, rises = self.edges()
            settling = None
            if min(edges.size for edges in rises) >= 4:
                settling = ring_settling(rises)
                if ring_settled(settling):
                    self.instants[(band, code)] = cycle_instants(rises)
                    return 1 / settling["period"]
            if reached >= RING_LIMIT_S * (1 - 1e-6):
                break
            stop = reached + RING_CHECK_S
            self.batch(["delete all", f"stop when v(timer) > {stop * 1e9:.6g}", "resume"])
        if settling is None:
            fewest = min(edges.size for edges in rises)
            raise BenchError(f"band {band} code {code}: a phase rises only {fewest} times "
                             f"in {RING_LIMIT_S * 1e9:.0f} ns after release")
        raise BenchError(f"band {band} code {code}: the ring has not settled {RING_LIMIT_S * 1e9:.0f} ns "
                         f"after release, two periods differ by {settling['change'] * 100:.2f} % "
                         f"and its phases by {settling['spread'] * 100:.2f} %")


def ring_table_points(measure, choose=acquire):
    """Ring points {(band, code): Hz} that acquisition and the model read, measure(band, code) giving each.

    Mid codes are measured from the slowest band up to the first above the
    target, as acquisition visits them. In the band it keeps, the end code
    towards the target and the two codes around the target follow, the
    latter placed by log frequency between the mid and end codes, until the
    pick of choose(table), its neighbour across the target and the end code
    on its side are all measured points.
    """
    found = {}
    for band in range(BANDS):
        found[(band, MID_CODE)] = measure(band, MID_CODE)
        if found[(band, MID_CODE)] > TARGET_HZ:
            break
    band = choose_band([hz for (_, _), hz in sorted(found.items())])
    mid = found[(band, MID_CODE)]
    end = 0 if mid > TARGET_HZ else CODES - 1
    found[(band, end)] = measure(band, end)
    slope = np.log(found[(band, end)] / mid) / (end - MID_CODE)
    guess = int(np.clip(np.floor(MID_CODE + np.log(TARGET_HZ / mid) / slope), 0, CODES - 2))
    wanted = [(band, guess), (band, guess + 1)]
    for _ in range(RING_ROUNDS):
        for point in wanted:
            if point not in found:
                found[point] = measure(*point)
        table = ring_model(found)
        band, code = choose(table)
        end = 0 if code < MID_CODE else CODES - 1
        needed = [(band, MID_CODE), (band, end), (band, code), (band, across_target(table, band, code))]
        wanted = [point for point in dict.fromkeys(needed) if point not in found]
        if not wanted:
            return found
    raise BenchError(f"acquisition still moves to unmeasured codes after {RING_ROUNDS} rounds of ring points")


def ring_points(where, include, folder, choose=acquire, instants=None):
    """Ring table points as ring_table_points gives them; instants, a dict, takes each point's phase edges."""
    session = RingSession(where, include, folder)
    try:
        found = ring_table_points(session.point, choose)
    finally:
        session.close()
    if instants is not None:
        instants.update(session.instants)
    return found


def ring_figures(where, include, folder):
    instants = {}
    found = ring_points(where, include, folder, instants=instants)
    return {"ring": found, "instants": instants}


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


def front_end_noise(where, include, folder):
    """Differential noise (V rms) at the sampler inputs over NOISE_BAND, from a .noise run.

    The pads see the channel and the far end's sources held at the level of a
    zero, the operating point of the pulse run ahead of its bit.
    """
    if not CHANNEL.exists():
        raise BenchError(f"{CHANNEL} is missing; run make first")
    low = farend.VCM - farend.VSWING
    high = farend.VCM + farend.VSWING
    body = include + front_end(where["vdd"]) + [f".include {CHANNEL}", "xchannel fp fn padp padn 0 channel"]
    body += [f"vfep fesp 0 dc {low:.6g} ac 0.5", f"rfep fesp fp {farend.RSOURCE:g}",
             f"vfen fesn 0 dc {high:.6g} ac -0.5", f"rfen fesn fn {farend.RSOURCE:g}"]
    # no SPEED line: KLU breaks .noise
    body += [".control", "set num_threads=1", "set wr_singlescale",
             f"noise v(outp,outn) vfep dec {NOISE_POINTS_PER_DECADE} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
             "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"]
    run_ngspice(folder, "noise of term and ctle at the sampler inputs", body)

    frequencies, density = read_columns(folder / "noise.txt", 2)
    return integrated_noise(frequencies, density, *NOISE_BAND)


def quiet_sampler(where, include, common_mode, folder):
    """gm of a sampler's input device after its clock edge, the input held near zero.

    Returns the times from the sampler clock pin's mid-swing and the gm (S).
    """
    vdd = where["vdd"]
    device = "@m.xsampler.xmin1.msky130_fd_pr__nfet_01v8[gm]"
    body = include + [clock_buffer(), f"vsup vdd 0 {vdd}"]
    body += stepped("clk", 0.0, vdd, APERTURE_CLOCK_S - EDGE_S / 2)
    body += held("inp", common_mode + QUIET_INPUT_V / 2, 200) + held("inn", common_mode - QUIET_INPUT_V / 2, 200)
    body += ["xbuf clk ck tap vdd 0 clock_buffer", "cw_ck ck 0 9f", "xsampler inp inn ck q qb vdd 0 sampler",
             ".control", "set num_threads=1", "set wr_singlescale", f"save all {device}",
             f"tran 2p {QUIET_STOP_S:.4g}", f"wrdata quiet.txt v(ck) {device}", ".endc"]
    run_ngspice(folder, "sampler input pair after its clock edge", body)

    times, clock, gm = read_columns(folder / "quiet.txt", 3)
    edge = rising_edges(times, clock, vdd / 2)
    if edge.size != 1:
        raise BenchError(f"quiet sampler clock shows {edge.size} rising edges, expected one")
    return times - edge[0], gm


def sampler_figures(where, include, common_mode, folder):
    """Aperture (s) and the sampler's input-referred noise (V rms).

    The sampler is taken to integrate its input evenly from its clock edge, so
    the decision instant that the aperture gives lies mid-window and the
    window is twice the aperture.
    """
    instant = aperture(where, include, common_mode, folder / "aperture")
    if instant <= 0:
        raise BenchError(f"the sampler decides {instant * 1e12:.3g} ps after its clock edge")
    times, gm = quiet_sampler(where, include, common_mode, folder / "quiet")
    return {"aperture": instant, "window": 2 * instant,
            "sampler_noise": sampler_noise(times, gm, 0.0, 2 * instant, where["temp"], GAMMA)}


def front_end_figures(where, include, folder):
    """Pulse, aperture and the noise at the sampler input, front end and sampler."""
    found = pulse_response(where, include, folder / "pulse")
    found.update(sampler_figures(where, include, found["common_mode"], folder))
    found["front_noise"] = front_end_noise(where, include, folder / "noise")
    found["noise"] = float(np.hypot(found["front_noise"], found["sampler_noise"]))
    return found


def measure_blocks(where, include, folder):
    """Block figures at the corner: pulse, noise, sampler, ring, DAC step and filter."""
    with ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        ring = pool.submit(ring_figures, where, include, folder / "ring")
        front = pool.submit(front_end_figures, where, include, folder)
        filter_step = pool.submit(dac_filter, where, include, folder / "filter")
        found = front.result()
        found.update(filter_step.result())
        found.update(ring.result())
    return found


def kept_instants(found, band, code):
    """Sampling instants (s from ph0) and period of the ring at the band and code acquisition keeps."""
    if (band, code) not in found["instants"]:
        raise BenchError(f"the ring's phase edges at band {band}, code {code} were not measured")
    return found["instants"][(band, code)]


def run_model(found):
    """The statistical eye and the loop on the measured blocks; figures and what the plots need."""
    table = ring_model(found["ring"])
    band, code = acquire(table)
    instants, period = kept_instants(found, band, code)
    deviations = eye.instant_deviations(instants, period)
    steps = np.diff(np.append(instants, period))
    stat = eye.statistical_eye(found["pulse"], found["step"], UI, OFFSET_V, found["noise"], JITTER_UI,
                               aperture=found["window"])
    open_phases = eye.open_span(stat["phases"], stat["margins"])
    span = eye.sampled_span(open_phases, deviations)
    gain = hz_per_code(table, band, code)
    unity, margin = loop.phase_margin(gain, found["tau"])

    figures = {"pulse_peak_mv": stat["peak"] * 1e3, "noise_front_mv": found["front_noise"] * 1e3,
               "noise_sampler_mv": found["sampler_noise"] * 1e3, "noise_mv": found["noise"] * 1e3,
               "phase_step_min_ps": steps.min() * 1e12, "phase_step_max_ps": steps.max() * 1e12,
               "instant_spread_ui": np.ptp(deviations)}
    fine = eye.fine_phase_margins(stat["phases"], stat["margins"], deviations=deviations)
    for slot, value in enumerate(fine):
        figures[f"margin_phase{slot}_mv"] = value * 1e3
    figures["margin_best_mv"] = stat["margins"].max() * 1e3
    figures["eye_open_ui"] = 0.0 if open_phases is None else open_phases[1] - open_phases[0]
    figures["sampled_open_ui"] = 0.0 if span is None else span[1] - span[0]
    figures.update({f"band{b}_mid_mhz": hz / 1e6 for (b, c), hz in sorted(found["ring"].items()) if c == MID_CODE})
    figures.update({f"ring_band{b}_code{c}_mhz": hz / 1e6 for (b, c), hz in sorted(found["ring"].items())})
    figures.update({"band": band, "code": code, "ring_mhz": table[band, code] / 1e6,
                    "hz_per_code": gain, "dac_step_mv": found["dac_step_v"] * 1e3,
                    "filter_tau_ns": found["tau"] * 1e9, "aperture_ps": found["aperture"] * 1e12,
                    "window_ps": found["window"] * 1e12,
                    "loop_unity_khz": unity / 1e3, "loop_phase_margin_deg": margin})

    # a closed eye leaves no phase to sample, so nothing passes and the tolerance is zero
    model = loop.Loop(table, band, code, found["tau"], span=span or (0.5, 0.5))
    figures["jtol_uipp"] = 0.0 if span is None else loop.tolerance(model, JITTER_HZ)
    settled = loop.settled_fill(model)
    figures["fill_min"] = settled["fill_min"]
    figures["fill_max"] = settled["fill_max"]
    kept = {"table": table.tolist(), "band": band, "code": code, "tau": found["tau"],
            "span": span, "phases": stat["phases"].tolist(), "margins": stat["margins"].tolist(),
            "clean": stat["clean"].tolist(), "crossing": stat["crossing"], "deviations": deviations.tolist()}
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
