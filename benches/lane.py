import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend  # noqa: E402
from benches.measure import (compare_bits, energy_per_bit, eye,  # noqa: E402
                             phase_steps, read_columns)

UI = 1e-9
TARGET_HZ = 250e6
SEED = 0x5A
RING_RESET_S = 2e-9
LOGIC_RESET_S = 20e-9
LANE_STOP_S = 250e-9
SEARCH_STOP_S = 18e-9
SETTLE_S = 6e-9
# reltol of 3e-3 and KLU take a lane corner from about 7 to 3.5 CPU seconds a ns
SPEED = ".option reltol=3e-3 klu"
BAND_RATIO = 1.2
CODE_RATIO = 1.55
VVP = ROOT / "build" / "rtl" / "rx_cosim.vvp"
CHANNEL = ROOT / "build" / "channel" / "channel.spice"


class BenchError(RuntimeError):
    pass


def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "name": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def cells(where, stand_ins):
    """Include lines for the models and the cells, with the named blocks as stand-ins."""
    if not stand_ins:
        return [f".include {where['header']}", f".include {where['netlist']}"]
    blocks = subcircuits(Path(where["netlist"]).read_text())
    spare = subcircuits((ROOT / "benches" / "stand_ins.spice").read_text())
    for name in stand_ins:
        if name not in spare:
            raise BenchError(f"no stand-in for {name}")
        blocks[name] = spare[name]
    mixed = where["dir"] / "cells_mixed.spice"
    mixed.write_text("\n\n".join(blocks.values()) + "\n")
    return [f".include {where['header']}", f".include {mixed}"]


def controls(code):
    bits = [(code >> k) & 1 for k in range(5)]
    return " ".join(f"c{k}" for k in range(5)), bits


def slice_lines(vdd, band, code):
    code_nodes, code_bits = controls(code)
    samples = " ".join(f"s{k}" for k in range(20))
    lines = [
        f".include {ROOT / 'circuits' / 'rx_slice.spice'}",
        f"vsup vdd 0 {vdd}",
        f"xslice padp padn b0 b1 {code_nodes} rst {samples} ckl vdd 0 rx_slice",
        f"vb0 b0 0 {vdd * (band & 1)}",
        f"vb1 b1 0 {vdd * (band >> 1)}",
    ]
    lines += [f"vc{k} c{k} 0 {vdd * bit}" for k, bit in enumerate(code_bits)]
    lines.append(f"vrst rst 0 pwl(0 {vdd} {RING_RESET_S} {vdd} {RING_RESET_S + 100e-12} 0)")
    return lines


def run_ngspice(folder, title, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(title + "\n" + "\n".join(body) + "\n.end\n")
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    trouble = log_trouble(log.read_text(errors="replace"))
    if result.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {folder}: {trouble or f'exit {result.returncode}'}")
    return folder


def log_trouble(text):
    """The first line of an ngspice log that voids the run, or None.

    ngspice skips an element line it cannot read with only a warning, so
    warnings fail a run. A failed gmin step is the exception: ngspice goes on
    to source stepping, and an operating point that still fails is an error.
    """
    for line in text.splitlines():
        if re.search(r"gmin stepping failed", line, re.IGNORECASE):
            continue
        if re.search(r"error|warning|fatal|aborted|timestep too small|singular", line, re.IGNORECASE):
            return line.strip()
    return None


def rising_edges(times, volts, level, after=0.0):
    above = volts >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = times[index], times[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[edges > after]


def ring_frequency(where, include, band, code, folder):
    body = include + slice_lines(where["vdd"], band, code)
    body += ["vpadp padp 0 1.2", "vpadn padn 0 1.2", SPEED,
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 5p {SEARCH_STOP_S} 0 20p",
             "wrdata ring.txt v(xslice.ph0)", ".endc"]
    run_ngspice(folder, f"ring search band {band} code {code}", body)
    times, phase = read_columns(folder / "ring.txt", 2)
    edges = rising_edges(times, phase, where["vdd"] / 2, after=SETTLE_S)
    if edges.size < 2:
        raise BenchError(f"ring does not run at band {band} code {code} ({edges.size} edges)")
    return (edges.size - 1) / (edges[-1] - edges[0])


def search(ring):
    """Band and code nearest 250 MHz, ring(band, code) giving the frequency.

    Stands in for frequency acquisition until the training logic drives it.
    The band is the one whose mid code runs nearest 250 MHz; the code is found
    by secant steps on log frequency and rounded to the nearest measured code.
    """
    measured = {}

    def frequency(band, code):
        if (band, code) not in measured:
            measured[(band, code)] = ring(band, code)
        return measured[(band, code)]

    band = 2
    for _ in range(4):
        guess = frequency(band, 16)
        nearest = min(range(4), key=lambda b: abs(math.log(guess * BAND_RATIO ** (b - band) / TARGET_HZ)))
        if nearest == band or (nearest, 16) in measured:
            break
        band = nearest
    mids = {b: f for (b, c), f in measured.items() if c == 16}
    band = min(mids, key=lambda b: abs(math.log(mids[b] / TARGET_HZ)))

    slope = math.log(CODE_RATIO) / 31
    code = 16
    for _ in range(5):
        here = frequency(band, code)
        step = round(math.log(TARGET_HZ / here) / slope)
        target = min(max(code + step, 0), 31)
        if target == code or (band, target) in measured:
            break
        there = frequency(band, target)
        if (there - here) * (target - code) > 0:
            slope = math.log(there / here) / (target - code)
        code = target

    codes = {c: f for (b, c), f in measured.items() if b == band}
    code = min(codes, key=lambda c: abs(codes[c] - TARGET_HZ))
    beside = code + (1 if codes[code] < TARGET_HZ else -1)
    if 0 <= beside <= 31:
        codes[beside] = frequency(band, beside)
        code = min(codes, key=lambda c: abs(codes[c] - TARGET_HZ))
    return {"band": band, "code": code, "ring_hz": codes[code], "measured": measured}


def sent_bits():
    return farend.prbs7(SEED, int(LANE_STOP_S / UI) + 8)


def read_lane(path):
    """Columns of the lane's waveform file: time, eye, supply current, 20 clocks."""
    columns = read_columns(path, 23)
    # event-driven steps repeat time points; keep the first of each
    return columns[:, np.concatenate([[True], np.diff(columns[0]) > 0])]


def lane(where, include, pick, whole):
    folder = where["dir"] / "lane"
    vdd = where["vdd"]
    bits = sent_bits()
    far_lines, bit_edges = farend.spice_lines(bits, ppm=0.0, start=0.0, nodes=("fp", "fn"))
    # d_cosim takes vector bits most significant first: din = {rst_n, ckl, s[19:0]}
    samples = " ".join(f"s{k}" for k in reversed(range(20)))
    bridged = " ".join(f"ds{k}" for k in reversed(range(20)))
    outputs = " ".join(f"o{k}" for k in range(16))
    clocks = " ".join(f"v(xslice.ph{k})" for k in range(20))
    for built in (VVP, CHANNEL):
        if not built.exists():
            raise BenchError(f"{built} is missing; run make first")

    body = include + slice_lines(vdd, pick["band"], pick["code"])
    body += [f".include {CHANNEL}"]
    body += far_lines
    body += [
        "xchannel fp fn padp padn 0 channel",
        f"vrstn rstn 0 pwl(0 0 {LOGIC_RESET_S} 0 {LOGIC_RESET_S + 100e-12} {vdd})",
        f"abridge [rstn ckl {samples}] [drstn dckl {bridged}] lanebridge",
        # one threshold: a band between in_low and in_high gives x, and 0-x-1 is two posedges
        f".model lanebridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2}"
        " rise_delay=1e-12 fall_delay=1e-12)",
        f"adecoder [drstn dckl {bridged}] [{outputs}] decoder",
        f'.model decoder d_cosim(simulation="ivlng" sim_args=["{VVP}"])',
        SPEED, ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 5p {LANE_STOP_S} 0 20p",
        f"wrdata lane.txt v(xslice.outp)-v(xslice.outn) i(vsup) {clocks}",
        ".endc",
    ]
    run_ngspice(folder, "barso lane", body)

    decoded = read_words(folder / "words.txt")
    result = compare_bits(bits, decoded)
    columns = read_lane(folder / "lane.txt")
    times, difference, supply = columns[0], columns[1], columns[2]
    opening = eye(times, difference, bit_edges, bits, UI)
    rises = [rising_edges(times, wave, vdd / 2, after=SETTLE_S) for wave in columns[3:]]
    step_min, step_max = phase_steps(rises, 1 / pick["ring_hz"])
    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "alignment": result["offset"],
        "eye_height_mv": opening["height"] * 1e3,
        "eye_width_ui": opening["width"],
        "clock_step_min_ps": step_min * 1e12,
        "clock_step_max_ps": step_max * 1e12,
    }
    # stand-ins draw nothing from vsup
    if whole:
        energy = energy_per_bit(times, supply, vdd, 1 / UI, LOGIC_RESET_S, LANE_STOP_S)
        figures["energy_pj_per_bit"] = energy * 1e12
    return figures


def read_words(path):
    if not path.exists():
        raise BenchError(f"{path} is missing; the decoder wrote no words")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[01]{8}", fields[1]):
            raise BenchError(f"{path}:{number}: unreadable word line {line!r}")
        bits += [int(bit) for bit in fields[1]]
    return np.array(bits, dtype=np.int8)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["blocks", "lane"])
    parser.add_argument("--stand-ins", default="",
                        help="comma-separated blocks to replace by behavioural stand-ins, or all")
    args = parser.parse_args()

    where = corner()
    stand_ins = [name for name in args.stand_ins.lower().split(",") if name]
    if stand_ins == ["all"]:
        stand_ins = list(subcircuits((ROOT / "benches" / "stand_ins.spice").read_text()))
    include = cells(where, stand_ins)
    folder = where["dir"] / "search"
    pick = search(lambda band, code: ring_frequency(where, include, band, code,
                                                    folder / f"b{band}c{code}"))
    figures = {"band": pick["band"], "code": pick["code"], "ring_mhz": pick["ring_hz"] / 1e6}
    for (band, code), frequency in sorted(pick["measured"].items()):
        figures[f"ring_band{band}_code{code}_mhz"] = frequency / 1e6
    if args.mode == "lane":
        figures.update(lane(where, include, pick, whole=not stand_ins))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
