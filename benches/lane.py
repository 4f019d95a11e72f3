import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend  # noqa: E402
from benches.acquire import acquire  # noqa: E402
from benches.blocks import RING_MAX_STEP_S, margin_comparison, pulse_response, ring_points  # noqa: E402
from benches.measure import (compare_bits, crossing_delay, crossings, decision_delay,  # noqa: E402
                             energy_per_bit, error_pct, eye, far_end_timing, mean_rate, offset_ppm,
                             phase_steps, read_columns)
from benches.spice import (RING_RESET_S, SPEED, BenchError, cells, corner,  # noqa: E402,F401
                           SIMULATIONS_AT_ONCE, log_trouble, rising_edges, run_ngspice, slice_lines, subcircuits)
from model.ring import ring_model  # noqa: E402

UI = 1e-9
SEED = 0x5A
LOGIC_RESET_S = 20e-9
# the logic's reset release and pipeline take about 110 ns before the first
# word, and the record must still give 16 words to compare
LANE_STOP_S = 280e-9
SETTLE_S = 6e-9
# the first run finds the ring's rate and phase under data at 0 ppm
PROBE_STOP_S = 60e-9
PROBE_FROM_S = 20e-9
# a sampler's output is read this long after its clock edge
DECIDED_S = 1e-9
DECISION_REACH_S = 0.3e-9
# data faster than the ring at tt and fast, slower at slow, so both the
# picker's 9-bit and 7-bit windows run on transistor samples
FAR_END_PPM = {"tt": 300.0, "slow": -300.0, "fast": 300.0}
VVP = ROOT / "build" / "rtl" / "rx_cosim.vvp"
CHANNEL = ROOT / "build" / "channel" / "channel.spice"


def sent_bits():
    return farend.prbs7(SEED, int(LANE_STOP_S / UI) + 8)


def read_lane(path, count=23):
    """Columns of a lane waveform file, by default time, eye, supply current and 20 clocks."""
    columns = read_columns(path, count)
    # event-driven steps repeat time points; keep the first of each
    return columns[:, np.concatenate([[True], np.diff(columns[0]) > 0])]


def lane_deck(where, include, pick, far_lines, stop, probes):
    vdd = where["vdd"]
    # d_cosim takes vector bits most significant first: din = {rst_n, ckl, s[19:0]}
    samples = " ".join(f"s{k}" for k in reversed(range(20)))
    bridged = " ".join(f"ds{k}" for k in reversed(range(20)))
    outputs = " ".join(f"o{k}" for k in range(16))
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
        f"tran 5p {stop} 0 {RING_MAX_STEP_S:.3g}",
        f"wrdata lane.txt {probes}",
        ".endc",
    ]
    return body


def ring_under_data(where, include, pick, bits):
    """The ring's rate, the data's delay and a decision instant of sampler 2, from a short run at 0 ppm."""
    folder = where["dir"] / "probe"
    far_lines, bit_edges = farend.spice_lines(bits, ppm=0.0, start=0.0, nodes=("fp", "fn"))
    clocks = " ".join(f"v(xslice.ph{k})" for k in range(20))
    decided = " ".join(f"v(xslice.q{k})" for k in range(20))
    probes = f"v(xslice.outp)-v(xslice.outn) {clocks} {decided} v(xslice.outp)+v(xslice.outn)"
    run_ngspice(folder, "barso lane probe", lane_deck(where, include, pick, far_lines, PROBE_STOP_S, probes))
    columns = read_lane(folder / "lane.txt", 43)
    times, difference = columns[0], columns[1]
    vdd = where["vdd"]
    edges = [rising_edges(times, columns[2 + k], vdd / 2, after=PROBE_FROM_S) for k in range(20)]
    edges = [rises[rises < times[-1] - DECIDED_S] for rises in edges]
    if min(rises.size for rises in edges) < 3:
        raise BenchError("a phase holds too few edges in the probe run")
    levels = [np.interp(rises + DECIDED_S, times, columns[22 + k]) > vdd / 2 for k, rises in enumerate(edges)]

    ring_hz = mean_rate(edges[0])
    guess = eye(times, difference, bit_edges, bits, UI)["delay"]
    delay = crossing_delay(times, difference, bit_edges, bits, guess, UI)
    decision = decision_delay(*crossings(times, difference), edges, levels, DECISION_REACH_S)
    late = times >= PROBE_FROM_S
    level = np.trapezoid(columns[42][late], times[late]) / (times[late][-1] - times[late][0]) / 2
    return {"ring_hz": ring_hz, "boundary": float(edges[2][0]) + decision, "delay": delay, "decision": decision,
            "ctle_level": level}


def lane(where, include, pick, whole, ppm, probe):
    folder = where["dir"] / "lane"
    vdd = where["vdd"]
    bits = sent_bits()
    ui, start = far_end_timing(probe["ring_hz"], probe["boundary"], probe["delay"], ppm)
    far_lines, bit_edges = farend.spice_lines(bits, start=start, ui=ui, nodes=("fp", "fn"))
    clocks = " ".join(f"v(xslice.ph{k})" for k in range(20))
    probes = f"v(xslice.outp)-v(xslice.outn) i(vsup) {clocks}"
    run_ngspice(folder, "barso lane", lane_deck(where, include, pick, far_lines, LANE_STOP_S, probes))

    decoded = read_words(folder / "words.txt")
    result = compare_bits(bits, decoded)
    windows = read_windows(folder / "windows.txt")
    columns = read_lane(folder / "lane.txt")
    times, difference, supply = columns[0], columns[1], columns[2]
    opening = eye(times, difference, bit_edges, bits, ui)
    rises = [rising_edges(times, wave, vdd / 2, after=SETTLE_S) for wave in columns[3:]]
    if rises[0].size < 3:
        raise BenchError("ph0 holds too few edges to give the ring's period")
    period = float(np.median(np.diff(rises[0])))
    step_min, step_max = phase_steps(rises, period)
    data_faster = offset_ppm(ui, mean_rate(rises[0], after=PROBE_FROM_S))
    figures = {
        "ring_mhz": 1e-6 / period,
        "errors": result["errors"],
        "bits": result["bits"],
        "alignment": result["offset"],
        "eye_height_mv": opening["height"] * 1e3,
        "eye_width_ui": opening["width"],
        "clock_step_min_ps": step_min * 1e12,
        "clock_step_max_ps": step_max * 1e12,
        "far_end_ppm": ppm,
        "data_faster_ppm": data_faster,
        "data_slower_ppm": -data_faster,
        "windows_7": windows[7],
        "windows_8": windows[8],
        "windows_9": windows[9],
    }
    # stand-ins draw nothing from vsup
    if whole:
        energy = energy_per_bit(times, supply, vdd, 1 / UI, LOGIC_RESET_S, LANE_STOP_S)
        figures["energy_pj_per_bit"] = energy * 1e12
    return figures, (times, difference, bits, bit_edges)


def read_windows(path):
    """Counts of the picker's 7, 8 and 9 bit windows; a count of 0 is a window before the first valid one."""
    if not path.exists():
        raise BenchError(f"{path} is missing; the decoder wrote no windows")
    counts = {7: 0, 8: 0, 9: 0}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise BenchError(f"{path}:{number}: unreadable window line {line!r}")
        count = int(fields[2])
        if count in counts:
            counts[count] += 1
        elif count != 0:
            raise BenchError(f"{path}:{number}: a window of {count} bits")
    if sum(counts.values()) == 0:
        raise BenchError(f"{path} holds no valid window")
    return counts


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
    parser.add_argument("mode", choices=["lane"])
    parser.add_argument("--stand-ins", default="",
                        help="comma-separated blocks to replace by behavioural stand-ins, or all")
    args = parser.parse_args()

    where = corner()
    stand_ins = [name for name in args.stand_ins.lower().split(",") if name]
    if stand_ins == ["all"]:
        stand_ins = list(subcircuits((ROOT / "benches" / "stand_ins.spice").read_text()))
    include = cells(where, stand_ins)

    # the ring at the corner and the logic's acquisition on its model, and the pulse response,
    # SIMULATIONS_AT_ONCE runs at a time
    def acquired(table):
        pick = acquire(table, where["dir"] / "acquire")
        return pick["band"], pick["code"]

    with ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        ring = pool.submit(ring_points, where, include, where["dir"] / "ring", acquired)
        found = pool.submit(pulse_response, where, include, where["dir"] / "pulse").result()
        found["ring"] = ring.result()
    table = ring_model(found["ring"])
    pick = acquire(table, where["dir"] / "acquire")
    figures = {"band": pick["band"], "code": pick["code"], "ring_model_mhz": pick["ring_hz"] / 1e6}

    ppm = FAR_END_PPM.get(where["name"], FAR_END_PPM["tt"])
    probe = ring_under_data(where, include, pick, sent_bits())
    lane_figures, record = lane(where, include, pick, not stand_ins, ppm, probe)
    figures["decision_ps"] = probe["decision"] * 1e12
    figures["ctle_level_v"] = probe["ctle_level"]
    figures.update(lane_figures)
    figures["ring_model_error_pct"] = error_pct(figures["ring_mhz"], figures["ring_model_mhz"])
    figures.update(margin_comparison(found, *record))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
