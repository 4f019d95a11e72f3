import os
import queue
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.spice import EDGE_S, SOURCE_OHMS, SPEED, BenchError, corner, ring_wires  # noqa: E402
from benches.measure import phase_steps, read_columns  # noqa: E402
from model import ring as ring_model  # noqa: E402

TARGET_HZ = 250e6
MID_CODE = 16
CODES = range(32)
BANDS = range(4)
PHASES = 20
RELEASE_S = 0.2e-9
# the stage rails, sampler clock loads and retimer settle over the first two
# cycles after release (0.3 % short at tt), so the first two rising edges of
# every phase are dropped by count
SETTLE_EDGES = 2
# a frequency is read only where two successive periods agree this closely
SETTLED = 2e-3
# a run that has not settled this many periods after release fails
MOST_PERIODS = 14
# first guess of the mid-code period of band 2; other bands scale by the band step
MID_GUESS_S = 3.6e-9
BAND_STEP_GUESS = 1.25
# code 0 runs up to this many times slower than the mid code
LOW_CODE_SLOWER = 1.6
# frequency per code relative to the mid code, only for a first guess of a period
CODE_SLOPE = 0.016
# a stop lands this far past the edge it waits for, in periods
STOP_MARGIN = 0.1
# longest period the bench waits for, band 0 at code 0 at ss and -40 C with room
LONGEST_S = 18e-9
# after acquisition the loop's correction is clamped to 3 codes around the base
# code, which may itself sit one code from the nearest
CORRECTION_CLAMP = 3
BASE_CODE_ERROR = 1
MAX_STEP_S = 30e-12
SAMPLER_CM = 1.2
# a small difference lets every sampler decide, as it would on data
SAMPLER_DIFFERENCE = 0.02
JOBS = int(os.environ.get("RING_BENCH_JOBS", spice.SIMULATIONS_AT_ONCE))


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> k) & 1 for k in range(5)]


def setting_bits(band, code):
    if not 0 <= band <= 3:
        raise BenchError(f"band {band} is outside 0 to 3")
    bits = {"band0": band & 1, "band1": band >> 1}
    bits.update({f"d{k}": bit for k, bit in enumerate(code_bits(code))})
    return bits


def loads(vdd, retimer=True):
    """Every phase loaded as in the lane: samplers, retimer and the ring's own taps.

    The ring takes its supply through a zero-volt source, whose current is the ring's own.
    The retimer is the last instance, so that a deck without it draws the same
    devices for every other block under mismatch.
    """
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    samples = " ".join(f"q{k}" for k in range(PHASES))
    retimed = " ".join(f"s{k}" for k in range(PHASES))
    lines = [
        f"vsup vdd 0 {vdd}",
        "vring vdd vddring 0",
        "xbias ictle idac iring vdd 0 bias",
        # ictle feeds the ctle in the lane, here a resistor
        "rictle ictle 0 10k",
        f"xring vctrl band0 band1 iring rst {phases} cka ckb ckl vddring 0 ring",
        "xdac d0 d1 d2 d3 d4 dacout idac vdd 0 dac",
        "xfilter dacout vctrl 0 filter",
        f"vinp inps 0 {SAMPLER_CM + SAMPLER_DIFFERENCE / 2}",
        f"vinn inns 0 {SAMPLER_CM - SAMPLER_DIFFERENCE / 2}",
        "rinp inps inp 200",
        "rinn inns inn 200",
    ]
    lines += [f"xsampler{k} inp inn ph{k} q{k} qb{k} vdd 0 sampler" for k in range(PHASES)]
    if retimer:
        lines.append(f"xretimer {samples} cka ckb {retimed} vdd 0 retimer")
    return lines + ring_wires()


def held(vdd, levels):
    lines = []
    for node, bit in levels.items():
        lines += [f"v{node} {node}s 0 {vdd * bit}", f"r{node} {node}s {node} {SOURCE_OHMS:g}"]
    return lines


def reset(vdd):
    return [f"vrst rsts 0 pwl(0 {vdd} {RELEASE_S} {vdd} {RELEASE_S + EDGE_S} 0)",
            f"rrst rsts rst {SOURCE_OHMS:g}"]


def control():
    return [SPEED, ".control", "set num_threads=1", "set wr_singlescale", ".endc"]


def bench_body(where, include, retimer=True):
    """Ring, DAC, filter and bias with the lane's loads; band, code and rst through a source resistance."""
    vdd = where["vdd"]
    return include + loads(vdd, retimer) + held(vdd, setting_bits(0, MID_CODE)) + reset(vdd) + control()


def frequency_body(where, include):
    """The bench deck without the retimer, for the runs that only need a frequency.

    The retimer hangs on the taps and the sampler outputs, not on the phases.
    Leaving it out cut a run's CPU time by 24 to 28 % and moved the frequency
    by -0.008 % at most (tt and tt sample 1, band 2), but the ring current by
    -2.7 % and the phase steps by about 1 ps, so the codes around 250 MHz
    keep it.
    """
    return bench_body(where, include, retimer=False)


def slice_body(where, include):
    """The whole slice with its pads held at the common mode, so the ring sees its real neighbours."""
    return include + spice.quiet_slice_lines(where["vdd"], 0, MID_CODE, RELEASE_S) + control()


BENCH_WAVES = [f"v(ph{k})" for k in range(PHASES)] + ["i(vring)"]
SLICE_WAVES = [f"v(xslice.ph{k})" for k in range(PHASES)]


def setting_alters(vdd, band, code):
    return [f"alter v{node} dc = {vdd * bit}" for node, bit in setting_bits(band, code).items()]


def raw_edges(times, columns, vdd):
    """Rising edges of every phase after release."""
    return [spice.rising_edges(times, wave, vdd / 2, after=RELEASE_S) for wave in columns[:PHASES]]


def unsettled(raw):
    """Why the record does not yet give a frequency, or None.

    Each phase must hold a period after its dropped edges, the phases must
    agree on their last period, and every phase that holds two successive
    periods must have them agree within SETTLED.
    """
    rises = [edges[SETTLE_EDGES:] for edges in raw]
    short = [k for k, edges in enumerate(rises) if len(edges) < 2]
    if short:
        return f"ph{short[0]} has no settled period"
    last = np.array([edges[-1] - edges[-2] for edges in rises])
    if last.max() > (1 + SETTLED) * last.min():
        return f"the phases' last periods spread {(last.max() / last.min() - 1) * 100:.2f} %"
    pairs = [(edges[-2] - edges[-3], edges[-1] - edges[-2]) for edges in rises if len(edges) >= 3]
    if not pairs:
        return "no phase holds two settled periods"
    worst = max(abs(later / earlier - 1) for earlier, later in pairs)
    if worst > SETTLED:
        return f"successive periods differ by {worst * 100:.2f} %"
    return None


def ring_hz(raw):
    """Frequency from the last settled period of every phase; a record that has not settled fails."""
    reason = unsettled(raw)
    if reason:
        raise BenchError(reason)
    return 1 / np.mean([edges[-1] - edges[-2] for edges in raw])


def period_of(raw, guess):
    """Median of the phases' latest periods, or the guess before any phase has one."""
    intervals = [edges[-1] - edges[-2] for edges in raw if len(edges) >= 2]
    return float(np.median(intervals)) if intervals else guess


def next_stop(raw, now, guess):
    """Time by which the record should give a frequency, from the edges seen up to now."""
    period = period_of(raw, guess)
    wanted = [SETTLE_EDGES + 3] + [SETTLE_EDGES + 2] * (len(raw) - 1)
    arrivals = []
    for edges, count in zip(raw, wanted):
        if len(edges) >= count:
            continue
        last = edges[-1] if len(edges) else now
        arrivals.append(last + (count - len(edges)) * period)
    # with every edge there but no agreement, one more period is waited for
    later = max(arrivals) if arrivals else max(edges[-1] for edges in raw) + period
    return max(later, now + 0.25 * period) + STOP_MARGIN * period


def read_record(path, count, stop):
    """Columns of a wrdata record, which must reach the stop it was written at."""
    data = read_columns(path, count)
    if data[0][-1] < stop - 1e-12:
        raise BenchError(f"{path} ends at {data[0][-1] * 1e9:.3f} ns, before the stop at {stop * 1e9:.3f} ns")
    return data


def ring_current(times, current, rises):
    """Mean current (A) over the last two whole periods of ph0."""
    if len(rises[0]) < 3:
        raise BenchError("ph0 holds fewer than two settled periods for the ring current")
    start, stop = rises[0][-3], rises[0][-1]
    inside = (times > start) & (times < stop)
    window = np.concatenate([[start], times[inside], [stop]])
    values = np.interp(window, times, current)
    mean = np.trapezoid(values, window) / (stop - start)
    if not mean > 0:
        raise BenchError(f"the ring draws {mean * 1e3:.3g} mA from its supply")
    return float(mean)


# a stop set while the last run is still paused at a later time draws this
# warning, yet the condition holds for the new run
PAST_STOP = "Warning: command 'stop' would set breakpoint in the past, ignored!"


class Session(spice.Session):
    """One ngspice process that runs each setting until it settles.

    A transient is stopped at the time by which the record should give a
    frequency, read, and resumed while it has not settled. The stop is a
    condition on time that is deleted before the next, since it stays true.
    ngspice has no upper bound on the step that could be changed at a stop,
    so the 30 ps bound holds over the whole run.
    """

    def __init__(self, folder, title, body, waves, vdd):
        super().__init__(folder, title, body)
        self.waves = waves
        self.vdd = vdd

    def settle(self, alters, guess, label):
        """Run one setting until two successive periods agree; frequency, settled edges and record."""
        path = f"ring{self.count}.txt"
        waves = " ".join(self.waves)
        limit = RELEASE_S + (SETTLE_EDGES + MOST_PERIODS) * LONGEST_S
        stop = RELEASE_S + EDGE_S + (SETTLE_EDGES + 2 + STOP_MARGIN) * guess
        self.batch(["delete all"] + alters + [f"stop when time > {stop:.6g}",
                                              f"tran 5p {limit:.6g} 0 {MAX_STEP_S:g}", f"wrdata {path} {waves}"],
                   allowed=(PAST_STOP,))
        while True:
            data = read_record(self.folder / path, len(self.waves) + 1, stop)
            now = data[0][-1]
            raw = raw_edges(data[0], data[1:], self.vdd)
            reason = unsettled(raw)
            if reason is None:
                break
            if len(raw[0]) < 2 and now > RELEASE_S + 3 * LONGEST_S:
                raise BenchError(f"{label}: the ring does not run")
            if now > RELEASE_S + (SETTLE_EDGES + MOST_PERIODS) * period_of(raw, guess):
                raise BenchError(f"{label}: {reason} after {MOST_PERIODS} periods")
            stop = next_stop(raw, now, guess)
            self.batch(["delete all", f"stop when time > {stop:.6g}", "resume", f"wrdata {path} {waves}"])
        return {"hz": ring_hz(raw), "rises": [edges[SETTLE_EDGES:] for edges in raw],
                "times": data[0], "columns": data[1:]}


class Runner:
    """Settings run in parallel, each deck in sessions kept between batches.

    The sessions of one deck are closed before another deck starts, so no
    more than `jobs` processes hold the models at once.
    """

    def __init__(self, where, decks, alters, jobs=JOBS):
        self.where = where
        self.decks = decks
        self.alters = alters
        self.jobs = max(1, jobs)
        self.deck = None
        self.sessions = []
        self.started = 0

    def use(self, deck, count):
        if deck != self.deck:
            self.close()
            self.deck = deck
        body, waves = self.decks[deck]
        while len(self.sessions) < min(self.jobs, count):
            folder = self.where["dir"] / f"{deck}{self.started}"
            self.sessions.append(Session(folder, f"ring bench, {deck} deck", body, waves, self.where["vdd"]))
            self.started += 1

    def __call__(self, deck, jobs):
        """Results of jobs [(setting..., period guess)] in one deck, in order."""
        self.use(deck, len(jobs))
        results = [None] * len(jobs)
        waiting = queue.SimpleQueue()
        for index, job in enumerate(jobs):
            waiting.put((index, job))

        def work(session):
            while True:
                try:
                    index, (*setting, guess) = waiting.get_nowait()
                except queue.Empty:
                    return
                label = f"{deck} deck, " + ", ".join(str(value) for value in setting)
                results[index] = session.settle(self.alters(self.where["vdd"], *setting), guess, label)

        busy = self.sessions[:len(jobs)]
        with ThreadPoolExecutor(len(busy)) as pool:
            for done in [pool.submit(work, session) for session in busy]:
                done.result()
        return results

    def close(self):
        for session in self.sessions:
            session.close()
        self.sessions = []


def choose_band(mids, target=TARGET_HZ):
    """Band that acquisition keeps, from {band: mid-code frequency} for bands 0 upwards."""
    if not mids or sorted(mids) != list(range(len(mids))):
        raise ValueError("mid codes must be given for bands 0 upwards")
    return ring_model.choose_band([mids[band] for band in sorted(mids)], target)


def nearest_code(codes, target=TARGET_HZ):
    """Measured code nearest the target, and whether its neighbour towards the target was measured too."""
    if not codes:
        raise ValueError("no codes measured")
    code = min(codes, key=lambda c: (abs(codes[c] - target), c))
    beside = code + (1 if codes[code] < target else -1)
    return code, not 0 <= beside <= max(CODES) or beside in codes


def codes_near(codes, target=TARGET_HZ):
    """The two codes around the target on a quadratic in log f through the measured codes, less those measured."""
    if len(codes) < 3:
        raise ValueError("three measured codes are needed to place the target")
    measured = sorted(codes)
    fit = np.polyfit(measured, np.log([codes[c] for c in measured]), 2)
    grid = np.arange(len(CODES))
    curve = np.polyval(fit, grid)
    below = np.flatnonzero(curve < np.log(target))
    low = int(below.max()) if below.size else 0
    low = min(max(low, 0), max(CODES) - 1)
    return [c for c in (low, low + 1) if c not in codes]


def code_steps(codes):
    """Smallest and largest frequency step per code in %, between measured codes in order.

    Between codes that are not adjacent the step is the mean per code.
    """
    measured = sorted(codes)
    if len(measured) < 2:
        raise ValueError("need at least two codes")
    steps = []
    for low, high in zip(measured, measured[1:]):
        steps.append(((codes[high] / codes[low]) ** (1 / (high - low)) - 1) * 100)
    return min(steps), max(steps)


def band_steps(mids):
    bands = sorted(mids)
    if len(bands) < 2:
        raise ValueError("need at least two bands")
    ratios = [mids[high] / mids[low] for low, high in zip(bands, bands[1:])]
    return min(ratios), max(ratios)


def slope_at(codes, code):
    """Frequency change per code (Hz) around a code, from its measured neighbours."""
    around = [c for c in (code - 1, code + 1) if c in codes]
    if not around:
        raise ValueError(f"no measured neighbour of code {code}")
    low, high = min(around + [code]), max(around + [code])
    return (codes[high] - codes[low]) / (high - low)


def worst_low(bench, whole):
    """tune_low of the two decks; its row has a maximum, so the higher frequency."""
    return max(bench, whole)


def worst_high(bench, whole):
    """tune_high of the two decks; its row has a minimum, so the lower frequency."""
    return min(bench, whole)


def last_steps(rises, hz):
    """Smallest and largest adjacent phase step (s) in the last cycle."""
    return phase_steps([edges[-2:] for edges in rises], 1 / hz)


def code_guess(mid_hz, code):
    return 1 / (mid_hz * (1 + CODE_SLOPE * (code - MID_CODE)))


def bound_code(pick):
    """Highest code of the kept band that any state of the logic reaches, from the code nearest 250 MHz."""
    if not 0 <= pick <= max(CODES):
        raise ValueError(f"code {pick} is outside 0 to {max(CODES)}")
    return min(pick + CORRECTION_CLAMP + BASE_CODE_ERROR, max(CODES))


def reach(run, band, codes, mid_hz):
    """Frequencies at the bound code of the kept band and at code 31 of band 3, reusing measured codes."""
    top_band = max(BANDS)
    wanted = {"bound": (band, bound_code(nearest_code(codes)[0])), "top": (top_band, max(CODES))}
    measured = {setting: codes[setting[1]] for setting in wanted.values() if setting[0] == band and setting[1] in codes}
    missing = sorted(set(wanted.values()) - set(measured))
    if missing:
        results = run("frequency", [(b, code, code_guess(mid_hz[b], code)) for b, code in missing])
        if len(results) != len(missing):
            raise BenchError(f"{len(results)} results for {len(missing)} settings of the bound and the top")
        measured.update({setting: result["hz"] for setting, result in zip(missing, results)})
    return {name: {"band": b, "code": code, "hz": measured[(b, code)]} for name, (b, code) in wanted.items()}


def search(run, whole_slice=True):
    """Band and codes as acquisition finds them, in all decks; run(deck, jobs) gives the results.

    Every band's mid code is measured, then codes 0 and 31 of the band kept,
    then the two codes around 250 MHz on a fit through those three, and more
    only while the nearest is not bracketed. The codes around 250 MHz run in
    the bench deck, the others in the frequency deck, and the nearest runs
    again in the bench deck if it was not one of them. The bound code of the
    kept band and code 31 of band 3 follow where they were not measured. The
    slice deck runs codes 0 and 31 of the same band last, unless whole_slice
    is false.
    """
    mids = run("frequency", [(band, MID_CODE, MID_GUESS_S * BAND_STEP_GUESS ** (2 - band)) for band in BANDS])
    mid_hz = {band: result["hz"] for band, result in zip(BANDS, mids)}
    band = choose_band(mid_hz)
    ends = [(band, 0, LOW_CODE_SLOWER / mid_hz[band]), (band, max(CODES), code_guess(mid_hz[band], max(CODES)))]

    runs = {MID_CODE: mids[band]}
    runs.update(zip((0, max(CODES)), run("frequency", ends)))
    codes = {code: result["hz"] for code, result in runs.items()}
    in_bench = set()
    pick, bracketed = nearest_code(codes)
    for attempt in range(3):
        if bracketed:
            break
        wanted = codes_near(codes)
        if not wanted:
            step = 1 if codes[pick] < TARGET_HZ else -1
            wanted = [pick + step]
        runs.update(zip(wanted, run("bench", [(band, code, code_guess(mid_hz[band], code)) for code in wanted])))
        in_bench.update(wanted)
        codes = {code: result["hz"] for code, result in runs.items()}
        pick, bracketed = nearest_code(codes)
    if not bracketed:
        raise BenchError("no code brackets 250 MHz after three batches")
    if pick not in in_bench:
        runs[pick] = run("bench", [(band, pick, 1 / codes[pick])])[0]
        codes[pick] = runs[pick]["hz"]

    found = {"mids": mid_hz, "band": band, "codes": codes, "pick": pick, "picked": runs[pick], "slice": None}
    found.update(reach(run, band, codes, mid_hz))
    if whole_slice:
        whole = run("slice", ends)
        found["slice"] = {0: whole[0]["hz"], max(CODES): whole[1]["hz"]}
    return found


def figures(found):
    """Figures of one point; without the slice deck the tuning ends are the bench's alone."""
    codes, pick, picked = found["codes"], found["pick"], found["picked"]
    step_low, step_high = last_steps(picked["rises"], codes[pick])
    dac_low, dac_high = code_steps(codes)
    band_low, band_high = band_steps(found["mids"])
    low, high = codes[0], codes[max(CODES)]

    result = {"band": found["band"], "code": pick, "ring_mhz": codes[pick] / 1e6}
    result.update({f"band{b}_mid_mhz": hz / 1e6 for b, hz in found["mids"].items()})
    result.update({"tune_low_bench_mhz": low / 1e6, "tune_high_bench_mhz": high / 1e6})
    if found["slice"]:
        whole_low, whole_high = found["slice"][0], found["slice"][max(CODES)]
        result.update({
            "tune_low_slice_mhz": whole_low / 1e6,
            "tune_high_slice_mhz": whole_high / 1e6,
            "tune_low_mhz": worst_low(low, whole_low) / 1e6,
            "tune_high_mhz": worst_high(high, whole_high) / 1e6,
        })
    result.update({
        "band_ratio": high / low,
        "band_step": band_high,
        "band_step_min": band_low,
        "dac_step_min_pct": dac_low,
        "dac_step_max_pct": dac_high,
        "mhz_per_code": slope_at(codes, pick) / 1e6,
        "phase_step_min_ps": step_low * 1e12,
        "phase_step_max_ps": step_high * 1e12,
        "ring_current_ma": ring_current(picked["times"], picked["columns"][PHASES], picked["rises"]) * 1e3,
    })
    result.update({f"ring_code{code}_mhz": hz / 1e6 for code, hz in sorted(codes.items())})
    for name in ("bound", "top"):
        if not found.get(name) or not found[name]["hz"] > 0:
            raise BenchError(f"no frequency at the {name} setting")
    result.update({
        "bound_code": found["bound"]["code"],
        "bound_high_mhz": found["bound"]["hz"] / 1e6,
        "ring_top_mhz": found["top"]["hz"] / 1e6,
    })
    return result


def main():
    where = corner()
    include = [f".include {where['header']}", f".include {where['netlist']}"]
    decks = {
        "frequency": (frequency_body(where, include), BENCH_WAVES),
        "bench": (bench_body(where, include), BENCH_WAVES),
        "slice": (slice_body(where, include), SLICE_WAVES),
    }
    runner = Runner(where, decks, setting_alters)
    # the slice deck is another netlist, so under mismatch it draws another
    # die, and only the phase-step rows are judged at a sample
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        found = search(runner, whole_slice=not sample)
    finally:
        runner.close()
    for name, value in figures(found).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
