import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import (RING_RESET_S, SPEED, BenchError, rising_edges,  # noqa: E402
                          run_ngspice, slice_lines)
from benches.measure import read_columns  # noqa: E402

BANK = 10
STOP_S = 34e-9
# first ph0 edge that opens a measured cycle; the ring has settled and the data toggles by then
MEASURE_FROM_S = 12e-9
PAD_LOW = 0.8
PAD_HIGH = 1.6
PAD_EDGE_S = 80e-12
# puts the data crossing at the sampler inputs midway between ph7 and ph8; at
# 220 ps the extracted ring left it 42 to 65 ps after ph7, and 15 ps at fast
# with a slower CTLE, where sampler 7 no longer toggled every cycle
TOGGLE_DELAY_S = 265e-12


def falling_edges(times, volts, level, after=0.0):
    return rising_edges(times, -np.asarray(volts), -level, after)


def changes(times, volts, level, after=0.0):
    """Every crossing of level, in either direction, in time order."""
    return np.sort(np.concatenate([rising_edges(times, volts, level, after),
                                   falling_edges(times, volts, level, after)]))


def bank_margins(closing, outputs, period):
    """Setup and hold of one retimer bank, worst over its closing edges, in seconds.

    closing holds the latch's closing edges, outputs the change times of each
    sampler output of the bank. Setup is the edge minus the last change within
    the period before it; hold is the first change within the period after it
    minus the edge. Every sampler must change once in each of those periods.
    """
    closing = np.asarray(closing, float)
    if closing.size == 0:
        raise BenchError("retimer latch never closes")
    setup, hold = np.inf, np.inf
    for edge in closing:
        for index, times in enumerate(outputs):
            times = np.asarray(times, float)
            before = times[(times > edge - period) & (times <= edge)]
            after = times[(times > edge) & (times <= edge + period)]
            if before.size == 0 or after.size == 0:
                raise BenchError(f"sampler output {index} of the bank does not change around the edge at {edge * 1e9:.3f} ns")
            setup = min(setup, edge - before[-1])
            hold = min(hold, after[0] - edge)
    return setup, hold


def worst_margins(banks, period):
    """Worst setup and hold over the banks, each given as (closing edges, output change times)."""
    found = [bank_margins(closing, outputs, period) for closing, outputs in banks]
    return min(setup for setup, _ in found), min(hold for _, hold in found), found


def stable_window(cycle_starts, openings, retimed):
    """Span in which every retimed bit of a cycle is stable, relative to its ph0 edge.

    openings[b] holds the opening edges of bank b and retimed[b] the change
    times of its outputs. A bit of cycle n settles at its last change before
    the bank opens in cycle n + 1 and holds until its first change after that
    opening. The worst span over the cycles is returned, in seconds.
    """
    start, end = -np.inf, np.inf
    measured = 0
    for origin in cycle_starts:
        cycle_start, cycle_end = -np.inf, np.inf
        complete = True
        for edges, outputs in zip(openings, retimed):
            edges = np.asarray(edges, float)
            following = edges[edges > origin]
            # a cycle counts only when the record runs a whole period past its reopening
            if following.size < 3:
                complete = False
                break
            opening, reopening = following[0], following[1]
            for index, times in enumerate(outputs):
                times = np.asarray(times, float)
                settle = times[(times >= opening) & (times < reopening)]
                leave = times[times >= reopening]
                if settle.size == 0 or leave.size == 0:
                    raise BenchError(f"retimed bit {index} of a bank does not change once a cycle near {origin * 1e9:.3f} ns")
                cycle_start = max(cycle_start, settle[-1] - origin)
                cycle_end = min(cycle_end, leave[0] - origin)
        if complete:
            start, end = max(start, cycle_start), min(end, cycle_end)
            measured += 1
    if measured == 0:
        raise BenchError("no complete cycle for the retimed window")
    return start, end


def pad_lines(vdd):
    """Pads toggled once a ring cycle from ckl, so every sampler changes state each cycle."""
    return [
        "aclock [ckl] [dckl] clockbridge",
        f".model clockbridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        "atoggle dnext dckl NULL NULL ddata dnext toggle",
        f".model toggle d_dff(clk_delay={TOGGLE_DELAY_S} rise_delay=1e-12 fall_delay=1e-12 ic=0)",
        "adrive [ddata dnext] [fp fn] padbridge",
        f".model padbridge dac_bridge(out_low={PAD_LOW} out_high={PAD_HIGH} out_undef={(PAD_LOW + PAD_HIGH) / 2}"
        f" t_rise={PAD_EDGE_S} t_fall={PAD_EDGE_S})",
        "rfarp fp padp 50",
        "rfarn fn padn 50",
    ]


def read_run(path):
    columns = read_columns(path, 1 + 2 * BANK + 4 + 2 * 2 * BANK)
    # event-driven steps repeat time points; keep the first of each
    return columns[:, np.concatenate([[True], np.diff(columns[0]) > 0])]


def retiming_margins(where, include, band, code, folder):
    """Worst retimer setup and hold (ps) and the window of the retimed bits (ns after ph0)."""
    vdd = where["vdd"]
    probes = [f"v(xslice.ph{k})" for k in range(2 * BANK)]
    probes += ["v(xslice.cka)", "v(xslice.ckb)", "v(ckl)", "v(xslice.outp)-v(xslice.outn)"]
    probes += [f"v(xslice.q{k})" for k in range(2 * BANK)]
    probes += [f"v(s{k})" for k in range(2 * BANK)]
    body = include + slice_lines(vdd, band, code) + pad_lines(vdd)
    body += [SPEED, ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 5p {STOP_S} 0 20p",
             f"wrdata retiming.txt {' '.join(probes)}", ".endc"]
    run_ngspice(Path(folder), f"retiming band {band} code {code}", body)

    return analyse(read_run(Path(folder) / "retiming.txt"), vdd)


def analyse(columns, vdd):
    """Figures of a retiming run from its columns: time, ph0 to ph19, cka, ckb, ckl, input, q0 to q19, s0 to s19."""
    times = columns[0]
    level = vdd / 2
    phase0 = rising_edges(times, columns[1], level, after=RING_RESET_S)
    if phase0.size < 3:
        raise BenchError(f"the ring gives only {phase0.size} ph0 edges")
    period = float(np.median(np.diff(phase0)))
    phases = columns[1:1 + 2 * BANK]
    clocks = columns[1 + 2 * BANK:3 + 2 * BANK]
    capture = columns[3 + 2 * BANK]
    difference = columns[4 + 2 * BANK]
    outputs = columns[5 + 2 * BANK:]
    samples = [changes(times, wave, level, after=MEASURE_FROM_S - period) for wave in outputs[:2 * BANK]]
    retimed = [changes(times, wave, level, after=MEASURE_FROM_S) for wave in outputs[2 * BANK:]]

    banks, openings = [], []
    for bank, clock in enumerate(clocks):
        closing = falling_edges(times, clock, level, after=MEASURE_FROM_S)
        banks.append((closing[closing < times[-1] - period], samples[bank * BANK:(bank + 1) * BANK]))
        openings.append(rising_edges(times, clock, level, after=MEASURE_FROM_S))
    setup, hold, each = worst_margins(banks, period)
    cycle_starts = phase0[(phase0 >= MEASURE_FROM_S) & (phase0 < times[-1] - 2 * period)]
    start, end = stable_window(cycle_starts, openings,
                               [retimed[:BANK], retimed[BANK:]])

    # logic capture of each measured cycle, on the ckl edge of the next ring cycle
    captures = rising_edges(times, capture, level, after=MEASURE_FROM_S)
    delays = [captures[captures > origin + period][0] - origin for origin in cycle_starts
              if np.any(captures > origin + period)]
    if not delays:
        raise BenchError("ckl has no edge after a measured cycle")

    # distance from each data crossing at the sampler inputs to the nearest sampler clock edge
    crossings = changes(times, difference, 0.0, after=MEASURE_FROM_S)
    sampling = np.concatenate([rising_edges(times, wave, level, after=MEASURE_FROM_S - period) for wave in phases])
    if crossings.size == 0:
        raise BenchError("the sampler inputs never toggle")
    clearance = min(np.min(np.abs(sampling - edge)) for edge in crossings)
    return {
        "retiming_setup_ps": setup * 1e12,
        "retiming_hold_ps": hold * 1e12,
        "retiming_setup_a_ps": each[0][0] * 1e12,
        "retiming_hold_a_ps": each[0][1] * 1e12,
        "retiming_setup_b_ps": each[1][0] * 1e12,
        "retiming_hold_b_ps": each[1][1] * 1e12,
        "retiming_window_start_ns": start * 1e9,
        "retiming_window_end_ns": end * 1e9,
        "retiming_capture_early_ns": min(delays) * 1e9,
        "retiming_capture_late_ns": max(delays) * 1e9,
        "retiming_ring_mhz": 1e-6 / period,
        "retiming_data_clearance_ps": clearance * 1e12,
    }
