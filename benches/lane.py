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
from benches.measure import (capture_margins, compare_bits, crossing_delay, crossings,  # noqa: E402
                             decision_delay, decision_time, energy_per_bit, error_pct, eye, far_end_timing,
                             mean_rate, offset_ppm, phase_steps, rate_drift_ppm, read_columns, supply_current)
from benches.retiming import changes  # noqa: E402
from benches.spice import (RELTOL, RING_RESET_S, BenchError, cells, corner,  # noqa: E402,F401
                           SIMULATIONS_AT_ONCE, log_trouble, rising_edges, run_ngspice, slice_lines, speed,
                           subcircuits)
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
# the ring settles about 30 ns after its release, and its rate is read from here on
SETTLED_FROM_S = 40e-9
DRIFT_SPAN_S = 40e-9
# a sampler's output is read this long after its clock edge
DECIDED_S = 1e-9
DECISION_REACH_S = 0.3e-9
ALIGN_BIT = 135
# data faster than the ring at tt and fast, slower at slow, so both the
# picker's 9-bit and 7-bit windows run on transistor samples
FAR_END_PPM = {"tt": 300.0, "slow": -300.0, "fast": 300.0}
VVP = ROOT / "build" / "rtl" / "rx_cosim.vvp"
CHANNEL = ROOT / "build" / "channel" / "channel.spice"
SAMPLERS = 20
BLOCKS = ("ctle", "samplers", "ring", "dac", "bias", "retimer")
SIGNALS = ("difference", "sum", "vctrl", "ckl", "supply") + tuple(f"current_{block}" for block in BLOCKS)
PROBES = (["v(xslice.outp)-v(xslice.outn)", "v(xslice.outp)+v(xslice.outn)", "v(xslice.vctrl)", "v(ckl)", "i(vsup)"]
          + [f"i(v.xslice.vsupply_{block})" for block in BLOCKS]
          + [f"v(xslice.ph{k})" for k in range(SAMPLERS)]
          + [f"v(xslice.q{k})" for k in range(SAMPLERS)]
          + [f"v(s{k})" for k in range(SAMPLERS)])
# only what the record needs is kept, or a run at a fine step holds every node
SAVED = (["v(xslice.outp)", "v(xslice.outn)", "v(xslice.vctrl)", "v(ckl)", "i(vsup)"]
         + PROBES[5:])


def sent_bits():
    return farend.prbs7(SEED, int(LANE_STOP_S / UI) + 8)


def read_lane(path):
    """A lane record by signal: the waveforms in SIGNALS, and phases, decided and retimed with one row a sampler."""
    columns = read_columns(path, 1 + len(PROBES))
    # event-driven steps repeat time points; keep the first of each
    columns = columns[:, np.concatenate([[True], np.diff(columns[0]) > 0])]
    record = {"time": columns[0]}
    record.update(zip(SIGNALS, columns[1:1 + len(SIGNALS)]))
    first = 1 + len(SIGNALS)
    for group in ("phases", "decided", "retimed"):
        record[group] = columns[first:first + SAMPLERS]
        first += SAMPLERS
    return record


def lane_deck(where, include, pick, far_lines, stop, accuracy):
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
        speed(accuracy["reltol"]), ".control", "set num_threads=1", "set wr_singlescale",
        f"save {' '.join(SAVED)}",
        f"tran 5p {stop} 0 {accuracy['step']:.3g}",
        f"wrdata lane.txt {' '.join(PROBES)}",
        ".endc",
    ]
    return body


def ring_under_data(where, include, pick, bits, accuracy):
    """The ring's rate, the data's delay and a decision instant of sampler 2, from a short run at 0 ppm."""
    folder = where["dir"] / "probe"
    far_lines, bit_edges = farend.spice_lines(bits, ppm=0.0, start=0.0, nodes=("fp", "fn"))
    run_ngspice(folder, "barso lane probe", lane_deck(where, include, pick, far_lines, PROBE_STOP_S, accuracy))
    record = read_lane(folder / "lane.txt")
    times, difference = record["time"], record["difference"]
    vdd = where["vdd"]
    edges = [rising_edges(times, wave, vdd / 2, after=PROBE_FROM_S) for wave in record["phases"]]
    edges = [rises[rises < times[-1] - DECIDED_S] for rises in edges]
    if min(rises.size for rises in edges) < 3:
        raise BenchError("a phase holds too few edges in the probe run")
    levels = [np.interp(rises + DECIDED_S, times, wave) > vdd / 2 for rises, wave in zip(edges, record["decided"])]

    ring_hz = mean_rate(edges[0])
    guess = eye(times, difference, bit_edges, bits, UI)["delay"]
    delay = crossing_delay(times, difference, bit_edges, bits, guess, UI)
    decision = decision_delay(*crossings(times, difference), edges, levels, DECISION_REACH_S)
    return {"ring_hz": ring_hz, "boundary": float(edges[2][0]) + decision, "delay": delay, "decision": decision}


def ring_at_offset(where, include, pick, ppm, probe, accuracy):
    """The ring's settled rate and the boundary near the aligned bit, from a whole lane run at the far end's offset.

    At the lane's 20 ps step the simulated ring's rate moves by up to about
    100 ppm with the place of the data crossings against the sampler clocks,
    an error of the time grid, so the rate is read under the same far end and
    over the same span as the lane's own.
    """
    folder = where["dir"] / "trial"
    ui, start = far_end_timing(probe["ring_hz"], probe["boundary"], probe["delay"], ppm, align_bit=ALIGN_BIT)
    far_lines, _ = farend.spice_lines(sent_bits(), start=start, ui=ui, nodes=("fp", "fn"))
    run_ngspice(folder, "barso lane trial", lane_deck(where, include, pick, far_lines, LANE_STOP_S, accuracy))
    record = read_lane(folder / "lane.txt")
    rises = [rising_edges(record["time"], wave, where["vdd"] / 2, after=SETTLE_S) for wave in record["phases"]]
    ring_hz = settled_rate(rises)
    aligned = start + ALIGN_BIT * ui + probe["delay"]
    boundary = rises[2][int(np.argmin(np.abs(rises[2] - aligned)))]
    return {**probe, "ring_hz": ring_hz, "boundary": float(boundary) + probe["decision"],
            "data_faster_ppm": offset_ppm(ui, ring_hz)}


def settled_rate(edges):
    """Mean rate of the phases' rising edges from SETTLED_FROM_S on."""
    return float(np.mean([mean_rate(rises, after=SETTLED_FROM_S) for rises in edges]))


def lane(where, include, pick, whole, ppm, probe, accuracy):
    folder = where["dir"] / "lane"
    bits = sent_bits()
    ui, start = far_end_timing(probe["ring_hz"], probe["boundary"], probe["delay"], ppm, align_bit=ALIGN_BIT)
    far_lines, bit_edges = farend.spice_lines(bits, start=start, ui=ui, nodes=("fp", "fn"))
    run_ngspice(folder, "barso lane", lane_deck(where, include, pick, far_lines, LANE_STOP_S, accuracy))

    decoded = read_words(folder / "words.txt")
    result = compare_bits(bits, decoded)
    windows = read_windows(folder / "windows.txt")
    record = read_lane(folder / "lane.txt")
    figures = lane_figures(record, where["vdd"], ui, bits, bit_edges, whole)
    figures.update({
        "errors": result["errors"],
        "bits": result["bits"],
        "alignment": result["offset"],
        "far_end_ppm": ppm,
        "windows_7": windows[7],
        "windows_8": windows[8],
        "windows_9": windows[9],
    })
    return figures, (record["time"], record["difference"], bits, bit_edges)


def lane_figures(record, vdd, ui, bits, bit_edges, whole=True):
    """Figures of a lane record: eye, ring, far end, sampler and retiming timing, control voltage and currents."""
    times, difference = record["time"], record["difference"]
    level = vdd / 2
    opening = eye(times, difference, bit_edges, bits, ui)
    rises = [rising_edges(times, wave, level, after=SETTLE_S) for wave in record["phases"]]
    if min(edges.size for edges in rises) < 3:
        raise BenchError("a phase holds too few edges to give the ring's period")
    period = float(np.median(np.diff(rises[0])))
    step_min, step_max = phase_steps(rises, period)
    data_faster = offset_ppm(ui, settled_rate(rises))

    decision, sampler = decision_time(rises, [changes(times, wave, level, after=SETTLE_S)
                                              for wave in record["decided"]], period)
    captures = rising_edges(times, record["ckl"], level, after=SETTLE_S + period)
    captures = captures[captures < times[-1] - period]
    setup, hold = capture_margins(captures, [changes(times, wave, level, after=SETTLE_S)
                                             for wave in record["retimed"]], period)
    end = times[-1] - period
    drift = rate_drift_ppm(rises, SETTLED_FROM_S, end, DRIFT_SPAN_S)
    early = (times >= SETTLED_FROM_S) & (times <= SETTLED_FROM_S + DRIFT_SPAN_S)
    late = (times >= end - DRIFT_SPAN_S) & (times <= end)
    compared = times >= LOGIC_RESET_S
    figures = {
        "ring_mhz": 1e-6 / period,
        "eye_height_mv": opening["height"] * 1e3,
        "eye_width_ui": opening["width"],
        "clock_step_min_ps": step_min * 1e12,
        "clock_step_max_ps": step_max * 1e12,
        "data_faster_ppm": data_faster,
        "data_slower_ppm": -data_faster,
        "decision_time_ps": decision * 1e12,
        "decision_time_sampler": sampler,
        "capture_setup_ps": setup * 1e12,
        "capture_hold_ps": hold * 1e12,
        "ring_drift_ppm": drift,
        "vctrl_v": float(np.mean(record["vctrl"][late])),
        "vctrl_drift_mv": float(np.mean(record["vctrl"][late]) - np.mean(record["vctrl"][early])) * 1e3,
        "ctle_level_v": np.trapezoid(record["sum"][compared], times[compared]) / 2 / np.ptp(times[compared]),
    }
    # stand-ins draw nothing from the supply
    if whole:
        total = 0.0
        for block in BLOCKS:
            current = supply_current(times, record[f"current_{block}"], LOGIC_RESET_S, LANE_STOP_S)
            figures[f"current_{block}_ma"] = current * 1e3
            total += current
        # ngspice's supply current flows into its positive node, so it reads negative
        delivered = supply_current(times, -record["supply"], LOGIC_RESET_S, LANE_STOP_S)
        # the term and the filter have no meter and draw nothing, so a gap is a block off its meter
        if abs(total - delivered) > 1e-3 * delivered:
            raise BenchError(f"block currents add up to {total * 1e3:.4g} mA, the supply gives {delivered * 1e3:.4g} mA")
        figures["current_total_ma"] = total * 1e3
        energy = energy_per_bit(times, record["supply"], vdd, 1 / UI, LOGIC_RESET_S, LANE_STOP_S)
        figures["energy_pj_per_bit"] = energy * 1e12
    return figures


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
    parser.add_argument("--step-cap-ps", type=float, default=RING_MAX_STEP_S * 1e12,
                        help="largest transient step of the probe and the lane")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    args = parser.parse_args()
    accuracy = {"step": args.step_cap_ps * 1e-12, "reltol": args.reltol}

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
    probe = ring_under_data(where, include, pick, sent_bits(), accuracy)
    trial = ring_at_offset(where, include, pick, ppm, probe, accuracy)
    found_in_lane, record = lane(where, include, pick, not stand_ins, ppm, trial, accuracy)
    figures["decision_ps"] = probe["decision"] * 1e12
    figures["probe_ring_mhz"] = probe["ring_hz"] * 1e-6
    figures["trial_ring_mhz"] = trial["ring_hz"] * 1e-6
    figures["trial_data_faster_ppm"] = trial["data_faster_ppm"]
    figures.update(found_in_lane)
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
