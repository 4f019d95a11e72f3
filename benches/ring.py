import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import (EDGE_S, SOURCE_OHMS, SPEED, BenchError, corner, log_trouble,  # noqa: E402
                           ring_wires, rising_edges, run_ngspice)
from benches.measure import phase_steps, read_columns  # noqa: E402

TARGET_HZ = 250e6
MID_CODE = 16
CODES = range(32)
BANDS = range(4)
PHASES = 20
RELEASE_S = 0.2e-9
# the stage rails settle over the first cycles after release (3.5 % and 1 %
# short at ff, 125 C, 1.89 V), so the first rising edges of every phase are
# dropped by count and the run is long enough to keep two more
SETTLE_EDGES = 2
START_S = 2e-9
EDGE_PERIODS = 2.05
# period of the slowest mid code that the bench accepts, band 0 at ss and -40 C
SLOWEST_MID_S = 10.5e-9
BAND_STEP_MIN = 1.22
# code 0 runs up to this many times slower than the mid code
LOW_CODE_PERIODS = 1.6
# frequency per code relative to the mid code, only to place the codes measured near 250 MHz
CODE_SLOPE = 0.016
NEAR_CODES = 1
MAX_STEP_S = 30e-12
SAMPLER_CM = 1.2
# a small difference lets every sampler decide, as it would on data
SAMPLER_DIFFERENCE = 0.02


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> k) & 1 for k in range(5)]


def loads(vdd):
    """Every phase loaded as in the lane: samplers, retimer and the ring's own taps."""
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    samples = " ".join(f"q{k}" for k in range(PHASES))
    retimed = " ".join(f"s{k}" for k in range(PHASES))
    lines = [
        f"vsup vdd 0 {vdd}",
        "xbias ictle idac iring vdd 0 bias",
        # ictle feeds the ctle in the lane, here a resistor
        "rictle ictle 0 10k",
        f"xring vctrl band0 band1 iring rst {phases} cka ckb ckl vdd 0 ring",
        "xdac d0 d1 d2 d3 d4 dacout idac vdd 0 dac",
        "xfilter dacout vctrl 0 filter",
        f"vinp inps 0 {SAMPLER_CM + SAMPLER_DIFFERENCE / 2}",
        f"vinn inns 0 {SAMPLER_CM - SAMPLER_DIFFERENCE / 2}",
        "rinp inps inp 200",
        "rinn inns inn 200",
    ]
    lines += [f"xsampler{k} inp inn ph{k} q{k} qb{k} vdd 0 sampler" for k in range(PHASES)]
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


def setting_bits(band, code):
    bits = {"band0": band & 1, "band1": band >> 1}
    bits.update({f"d{k}": bit for k, bit in enumerate(code_bits(code))})
    return bits


def controls(vdd, band, code):
    """Band and code held from the operating point, reset released early, all through a resistance."""
    return held(vdd, setting_bits(band, code)) + reset(vdd)


def setting_commands(vdd, index, setting, stop):
    """Control lines for one transient: held sources altered, run, phases written to ring{index}.txt."""
    waves = " ".join(f"v(ph{k})" for k in range(PHASES))
    lines = [f"alter v{node} dc = {vdd * bit}" for node, bit in setting_bits(*setting).items()]
    return lines + [f"tran 5p {stop:.4g} 0 {MAX_STEP_S:g}", f"wrdata ring{index}.txt {waves}", "destroy all"]


def settings_deck(where, include, settings, stops):
    """Deck that runs one transient for each (band, code), altering the held sources between runs."""
    vdd = where["vdd"]
    band, code = settings[0]
    body = include + loads(vdd) + controls(vdd, band, code)
    body += [SPEED, ".control", "set num_threads=1", "set wr_singlescale"]
    for index, (setting, stop) in enumerate(zip(settings, stops)):
        body += setting_commands(vdd, index, setting, stop)
    body.append(".endc")
    return body


def session_body(where, include):
    body = include + loads(where["vdd"]) + controls(where["vdd"], 0, MID_CODE)
    return body + [SPEED, ".control", "set num_threads=1", "set wr_singlescale", ".endc"]


class Session:
    """One ngspice process fed batches of commands through a pipe.

    Expanding the kit's models for this netlist costs most of a run, so the
    bench keeps one process and chooses each batch from the last results.
    The log is checked after every batch, as run_ngspice checks a whole run.
    """

    def __init__(self, where, body, folder, commands=setting_commands):
        self.where = where
        self.folder = folder
        self.commands = commands
        self.count = 0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text("ring bench session\n" + "\n".join(body) + "\n.end\n")
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def batch(self, commands):
        marker = f"batch {self.count} done"
        self.count += 1
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            raise BenchError(f"ngspice ended in {self.folder} before {marker!r}")
        self.log.flush()
        trouble = log_trouble("".join(text))
        if trouble:
            raise BenchError(f"ngspice failed in {self.folder}: {trouble}")

    def run(self, settings, periods):
        """Frequency and settled phase edges for each setting."""
        first = self.count * 100
        commands = []
        for index, (setting, period) in enumerate(zip(settings, periods)):
            commands += self.commands(self.where["vdd"], first + index, setting, stop_time(period))
        self.batch(commands)
        results = []
        for index in range(len(settings)):
            rises = read_phases(self.folder / f"ring{first + index}.txt", self.where["vdd"])
            results.append({"hz": ring_hz(rises), "rises": rises})
        return results

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def read_phases(path, vdd):
    """Rising edges of ph0..ph19 after settling, from one wrdata file."""
    columns = read_columns(path, PHASES + 1)
    return [rising_edges(columns[0], wave, vdd / 2, after=RELEASE_S)[SETTLE_EDGES:] for wave in columns[1:]]


def ring_hz(rises):
    """Frequency from the last period of every phase.

    A phase with fewer than two settled edges voids the run, and so do
    phases that disagree on the period by more than 1 %.
    """
    periods = []
    for k, edges in enumerate(rises):
        if len(edges) < 2:
            raise BenchError(f"ph{k} has {len(edges)} settled rising edges; the ring does not run or runs too slow")
        periods.append(edges[-1] - edges[-2])
    periods = np.array(periods)
    if periods.min() <= 0 or periods.max() > 1.01 * periods.min():
        raise BenchError("phases disagree on the period by more than 1 %")
    return 1 / periods.mean()


def stop_time(period):
    return RELEASE_S + START_S + (SETTLE_EDGES + EDGE_PERIODS) * period


def last_steps(rises, hz):
    """Smallest and largest adjacent phase step (s) in the last cycle."""
    return phase_steps([edges[-2:] for edges in rises], 1 / hz)


def run_settings(where, include, settings, folder, periods):
    """Frequency and settled phase edges for each (band, code), in one ngspice run.

    periods gives the longest period expected at each setting and sets its
    transient length.
    """
    stops = [stop_time(period) for period in periods]
    run_ngspice(folder, f"ring bench {len(settings)} settings",
                settings_deck(where, include, settings, stops))
    results = []
    for index in range(len(settings)):
        rises = read_phases(folder / f"ring{index}.txt", where["vdd"])
        results.append({"hz": ring_hz(rises), "rises": rises})
    return results


def frequency(where, include, band, code, folder, period=SLOWEST_MID_S):
    return run_settings(where, include, [(band, code)], folder, [period])[0]["hz"]


def phases(where, include, band, code, folder, period=SLOWEST_MID_S):
    """Ring frequency (Hz) and the smallest and largest adjacent phase step (s)."""
    result = run_settings(where, include, [(band, code)], folder, [period])[0]
    low, high = last_steps(result["rises"], result["hz"])
    return {"hz": result["hz"], "step_min": low, "step_max": high}


def choose_band(mids, target=TARGET_HZ):
    """Band that acquisition keeps, from the mid-code frequency of each band.

    The first band from the slowest whose mid code runs above the target is
    found, then it or the band below is kept, whichever lies nearer in ratio.
    The comparison is that of the logic's counters, f(b-1) x f(b) against the
    target squared. With no band above the target the fastest is kept.
    """
    if not mids or sorted(mids) != list(range(len(mids))):
        raise ValueError("mid codes must be given for bands 0 upwards")
    above = [band for band in sorted(mids) if mids[band] > target]
    if not above:
        return max(mids)
    band = above[0]
    if band > 0 and mids[band - 1] * mids[band] > target * target:
        return band - 1
    return band


def nearest_code(codes, target=TARGET_HZ):
    """Measured code nearest the target, and whether its neighbour towards the target was measured too."""
    if not codes:
        raise ValueError("no codes measured")
    code = min(codes, key=lambda c: (abs(codes[c] - target), c))
    beside = code + (1 if codes[code] < target else -1)
    return code, not 0 <= beside <= max(CODES) or beside in codes


def codes_near(mid_hz, target=TARGET_HZ):
    guess = MID_CODE + (target / mid_hz - 1) / CODE_SLOPE
    centre = int(min(max(round(guess), NEAR_CODES), max(CODES) - NEAR_CODES))
    return list(range(centre - NEAR_CODES, centre + NEAR_CODES + 1))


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


def measure_band(run):
    """Band and codes as acquisition finds them, run(settings, periods) giving the results.

    Every band's mid code is measured, each band with the period of the one
    below as its longest. Codes 0, 1 and 31 and the codes predicted near
    250 MHz follow, and more codes only while the nearest is not bracketed.
    """
    mids = {}
    period = SLOWEST_MID_S
    for band in BANDS:
        mids[band] = run([(band, MID_CODE)], [period])[0]
        period = 1 / mids[band]["hz"]
    mid_hz = {band: result["hz"] for band, result in mids.items()}
    band = choose_band(mid_hz)

    runs = {MID_CODE: mids[band]}
    wanted = sorted({0, 1, max(CODES), *codes_near(mid_hz[band])} - {MID_CODE})
    for attempt in range(3):
        periods = [(LOW_CODE_PERIODS if code < MID_CODE else 1) / mid_hz[band] for code in wanted]
        runs.update(zip(wanted, run([(band, code) for code in wanted], periods)))
        codes = {code: result["hz"] for code, result in runs.items()}
        pick, bracketed = nearest_code(codes)
        if bracketed:
            return {"mids": mid_hz, "band": band, "codes": codes, "pick": pick, "rises": runs[pick]["rises"]}
        step = 1 if codes[pick] < TARGET_HZ else -1
        wanted = [c for c in range(pick + step, pick + step * (NEAR_CODES + 2), step) if c in CODES and c not in runs]
    raise BenchError("no code brackets 250 MHz after three batches")


def main():
    where = corner()
    include = [f".include {where['header']}", f".include {where['netlist']}"]
    session = Session(where, session_body(where, include), where["dir"] / "session")
    try:
        found = measure_band(session.run)
    finally:
        session.close()
    codes, pick = found["codes"], found["pick"]
    step_low, step_high = last_steps(found["rises"], codes[pick])
    dac_low, dac_high = code_steps(codes)
    band_low, band_high = band_steps(found["mids"])

    figures = {"band": found["band"], "code": pick, "ring_mhz": codes[pick] / 1e6}
    figures.update({f"band{b}_mid_mhz": hz / 1e6 for b, hz in found["mids"].items()})
    figures.update({
        "tune_low_mhz": codes[0] / 1e6,
        "tune_high_mhz": codes[max(CODES)] / 1e6,
        "band_ratio": codes[max(CODES)] / codes[0],
        "band_step": band_high,
        "band_step_min": band_low,
        "dac_step_min_pct": dac_low,
        "dac_step_max_pct": dac_high,
        "mhz_per_code": slope_at(codes, pick) / 1e6,
        "phase_step_min_ps": step_low * 1e12,
        "phase_step_max_ps": step_high * 1e12,
    })
    figures.update({f"ring_code{code}_mhz": hz / 1e6 for code, hz in sorted(codes.items())})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
