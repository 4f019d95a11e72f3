import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend  # noqa: E402
from benches.measure import read_columns  # noqa: E402
from benches.spice import SPEED, BenchError, cells, corner, run_ngspice  # noqa: E402

UI = 1e-9
TONE_HZ = 1 / (2 * UI)
# the run's state is the operating point, so the transient needs only a few bits of it
RUN_BITS = 4
TOGGLE_BITS = 12
# the tone is read over the first two periods after the run, before the
# degeneration capacitor has moved to the toggling pattern's mean
FIT_BITS = 4
# open-circuit swing of each pad source, as the far end (0.4 V of pad difference) and 1/40 of it
LARGE_V = farend.VSWING
SMALL_V = farend.VSWING / 40

# saturation is read on these devices of the ctle
PAIR = ("xm1", "xm2")
TAIL = ("xmt1", "xmt2")
DRAINS = {"xm1": "outn", "xm2": "outp", "xmt1": "s1", "xmt2": "s2"}
SOURCES = {"xm1": "s1", "xm2": "s2", "xmt1": None, "xmt2": None}
MODELS = {"xm1": "nfet_01v8_lvt", "xm2": "nfet_01v8_lvt", "xmt1": "nfet_01v8", "xmt2": "nfet_01v8"}


def front_end(name):
    """Term, CTLE and bias loaded by the 20 samplers, half of their clocks high, as a stopped ring holds them.

    The CTLE's supply runs through an ammeter so its own current can be read.
    """
    lines = [f".subckt {name} padp padn outp outn vdd vss", "xterm padp padn vss term",
             "vctle vdd vddctle 0", "xctle padp padn outp outn ictle vddctle vss ctle",
             "xbias ictle idac iring vdd vss bias", "ridac idac vdd 10k", "riring iring vss 10k",
             "rclkhigh clkhigh vdd 100", "rclklow clklow vss 100"]
    for k in range(20):
        clock = "clkhigh" if k < 10 else "clklow"
        lines.append(f"xsampler{k} outp outn {clock} q{k} qb{k} vdd vss sampler")
    return lines + [".ends"]


def pad_sources(prefix, swing, bits, nodes):
    """Pad sources with the far end's edges and source resistance, a swing of their own and 1 V of ac difference."""
    lines, edges = farend.spice_lines(bits, nodes=nodes, name=prefix)
    scale = swing / farend.VSWING
    ac = {f"v{prefix}p {prefix}sp 0 pwl(": "ac 0.5 0", f"v{prefix}n {prefix}sn 0 pwl(": "ac 0.5 180"}
    out = []
    for line in lines:
        if line in ac:
            line = line.replace(" pwl(", f" {ac.pop(line)} pwl(")
        elif scale != 1 and line.startswith("+ ") and line != "+ )":
            words = line[2:].split()
            pairs = [(words[k], farend.VCM + (float(words[k + 1]) - farend.VCM) * scale)
                     for k in range(0, len(words), 2)]
            line = "+ " + " ".join(f"{time} {volts:.6g}" for time, volts in pairs)
        out.append(line)
    if ac:
        raise BenchError(f"the far end's lines no longer hold {', '.join(ac)}")
    return out, edges


def pattern():
    return np.array([1] * RUN_BITS + [0, 1] * (TOGGLE_BITS // 2), dtype=np.int8)


def read_values(path, names):
    """Values of an ngspice print file, one "name = number" a line; a missing or unreadable value raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {line.strip()!r} holds no number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not np.isfinite(list(values.values())).all():
        raise ValueError(f"{path}: holds non-finite values")
    return values


def tone_amplitude(times, volts, start, stop, hz=TONE_HZ):
    """Amplitude of the tone at hz in volts between start and stop, fitted beside an offset and a slope."""
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.size != volts.size or times.size < 10 or np.any(np.diff(times) <= 0):
        raise ValueError("waveform is empty, ragged or not monotonic in time")
    if not np.isfinite(volts).all():
        raise ValueError("waveform holds non-finite values")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("the fit window lies outside the record")
    grid = np.linspace(start, stop, 200, endpoint=False)
    wave = np.interp(grid, times, volts)
    phase = 2 * np.pi * hz * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, wave, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def saturation_margins(values, devices):
    """Smallest vds - vdsat (V) over devices, from values holding vds_NAME and vdsat_NAME."""
    if not devices:
        raise ValueError("no devices to judge")
    margins = []
    for device in devices:
        try:
            margins.append(values[f"vds_{device}"] - values[f"vdsat_{device}"])
        except KeyError as missing:
            raise ValueError(f"no value for {missing}") from None
    if not np.isfinite(margins).all():
        raise ValueError("saturation values are not finite")
    return float(min(margins))


def probes(copy, outputs):
    """ngspice let lines for vds and vdsat of every judged device in one copy, whose outputs are named in outputs."""
    nodes = {"outp": outputs[0], "outn": outputs[1], "s1": f"{copy}.xctle.s1", "s2": f"{copy}.xctle.s2"}
    lines, names = [], []
    for device in PAIR + TAIL:
        source = "0" if SOURCES[device] is None else f"v({nodes[SOURCES[device]]})"
        lines += [f"let vds_{device} = v({nodes[DRAINS[device]]}) - {source}",
                  f"let vdsat_{device} = @m.{copy}.xctle.{device}.msky130_fd_pr__{MODELS[device]}[vdsat]"]
        names += [f"vds_{device}", f"vdsat_{device}"]
    return lines, names


def measure(where, include, folder):
    vdd = where["vdd"]
    bits = pattern()
    large, edges = pad_sources("large", LARGE_V, bits, ("lpadp", "lpadn"))
    small, _ = pad_sources("small", SMALL_V, bits, ("spadp", "spadn"))
    body = include + front_end("front_end") + [f"vsup vdd 0 {vdd}"]
    body += ["xlarge lpadp lpadn loutp loutn vdd 0 front_end", "xsmall spadp spadn soutp soutn vdd 0 front_end"]
    body += large + small
    run_lets, run_names = probes("xlarge", ("loutp", "loutn"))
    # the small copy stands in for quiet pads
    quiet = ["level = (v(soutp) + v(soutn)) / 2", "current = i(v.xsmall.vctle)"]
    stop = edges[-1] + UI
    body += [SPEED, ".control", "set num_threads=1", "set wr_singlescale", "op"]
    body += run_lets + [f"let {line}" for line in quiet]
    body += [f"print {' '.join(run_names)} level current > op.txt",
             "ac lin 1 500meg 500meg",
             "let gain_run_end = abs((v(loutp) - v(loutn)) / (v(lpadp) - v(lpadn)))",
             "let gain_quiet = abs((v(soutp) - v(soutn)) / (v(spadp) - v(spadn)))",
             "print gain_run_end gain_quiet > ac.txt",
             f"tran 2p {stop:.4g} 0 10p",
             "wrdata tone.txt v(lpadp)-v(lpadn) v(loutp)-v(loutn) v(spadp)-v(spadn) v(soutp)-v(soutn)",
             ".endc"]
    run_ngspice(folder, "front end at the end of a long run", body)

    values = read_values(folder / "op.txt", run_names + ["level", "current"])
    values.update(read_values(folder / "ac.txt", ["gain_run_end", "gain_quiet"]))
    if not 0 < values["level"] < vdd or values["current"] <= 0:
        raise BenchError(f"ctle at {values['level']:.4g} V drawing {values['current'] * 1e6:.4g} uA is not working")
    times, large_in, large_out, small_in, small_out = read_columns(folder / "tone.txt", 5)
    start = edges[RUN_BITS]
    stop = start + FIT_BITS * UI
    toggle_large = tone_amplitude(times, large_out, start, stop) / tone_amplitude(times, large_in, start, stop)
    toggle_small = tone_amplitude(times, small_out, start, stop) / tone_amplitude(times, small_in, start, stop)
    return {"output_level_v": values["level"], "ctle_current_ua": values["current"] * 1e6,
            "gain_small": values["gain_quiet"], "gain_run_end": values["gain_run_end"],
            "gain_change_pct": 100 * (values["gain_run_end"] / values["gain_quiet"] - 1),
            "toggle_gain_small": toggle_small, "toggle_gain_large": toggle_large,
            "toggle_change_pct": 100 * (toggle_large / toggle_small - 1),
            "pair_margin_mv": saturation_margins(values, PAIR) * 1e3,
            "tail_margin_mv": saturation_margins(values, TAIL) * 1e3}


def main():
    where = corner()
    for name, value in measure(where, cells(where, []), where["dir"] / "frontend").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"front-end bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
