import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.farend import prbs7  # noqa: E402
from benches.spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic.txt"
PACKAGE = ROOT / "rtl" / "ring_limit_pkg.sv"
MODEL = [ROOT / "benches" / "sv" / "logic_bench.sv", ROOT / "benches" / "sv" / "ring_model.sv"]
PLOT = ROOT / "doc" / "training_trace.png"
PRBS_SEED = 0x5A
# the logic fault runs at the end of a sign-off run, when most cores are free
PROCESSES = min(4, os.cpu_count() or 1)

# band step, f(31)/f(0) within a band and band 2 at code 16, of the schematic ring at tt
DESIGNED_GRID = {"band_step": 1.23, "code_ratio": 1.8, "mid_hz": 298e6}
GRIDS = {
    "designed": DESIGNED_GRID,
    "step12": dict(DESIGNED_GRID, band_step=1.2),
    # a wide grid whose code 0 lies above 250 MHz in the first band past the target
    "step13": {"band_step": 1.3, "code_ratio": 1.6, "mid_hz": 245e6},
    # band 3 at code 31 runs at 85 % of 250 MHz, so no band reaches the target
    "slow": dict(DESIGNED_GRID, mid_hz=0.85 * 250e6 / (DESIGNED_GRID["band_step"]
                                                     * DESIGNED_GRID["code_ratio"] ** (15 / 31))),
}

# the model samples the pad directly, so the pad-to-sampler path and the
# sampler and retimer delays are added as a fixed allowance
SAMPLER_RETIMER_NS = 5.0

STATES = ["RESET", "ACQUIRE", "TRACK", "CENTRE", "PRBS_LOCK", "LOCKED", "FAIL"]
LOCKED = 5
FAIL = 6
CAUSES = ["none", "acquisition", "ring", "no_transitions", "fifo", "timeout_acquire",
          "timeout_prbs_lock", "ring_fast"]
# the loop's correction moves the DAC code at most this far from the base code
CLAMP_CODES = 3

DEFAULTS = {
    "grid": "designed", "pattern": 0, "ppm": 0.0, "spread_khz": 0.0, "spread_ppm": 5000.0,
    "sj_uipp": 0.0, "sj_mhz": 1.0, "rj_ui": 0.0, "bj_ui": 0.0, "idle_noise": 0.0, "seed": 1,
    "event": "none", "event_us": 0.0, "event_pattern": 0, "step_ppm": 0.0, "drift": 0.0,
    "drift_us": 0.0, "dead_ring": 0, "signs": "drawn", "slips": 0, "miss": 0, "clamp": 0,
}
REQUIRED = ("expect", "duration_us")
EXPECTS = ("locked", "relock", "no_transitions", "acquisition", "ring", "ring_fast")
FAILURES = ("no_transitions", "acquisition", "ring", "ring_fast")

# register reads are judged against the internal status over the crossing's
# latency, 8 reference cycles, and the bit count grows by at most 1 bit/ns
READ_LATENCY_NS = 320.0
READ_FIELDS = {0x10: "state", 0x11: "cause", 0x13: "band", 0x14: "code", 0x16: "base_code",
               0x17: "fill"}
TRACE_FIELDS = ("state", "cause", "band", "code", "base_code", "fill")



def ring_table(band_step, code_ratio, mid_hz):
    """4 x 32 ring frequencies in Hz, geometric in band and in code."""
    bands = np.arange(4)[:, None]
    codes = np.arange(32)[None, :]
    return mid_hz * band_step ** (bands - 2) * code_ratio ** ((codes - 16) / 31)


def write_table(table_hz, path):
    table_hz = np.asarray(table_hz, dtype=float)
    if table_hz.shape != (4, 32) or not np.all(np.isfinite(table_hz)) or np.any(table_hz <= 0):
        raise BenchError("a ring table must hold 4 x 32 positive frequencies")
    path.write_text("".join(f"{value / 1e6:.6f}\n" for value in table_hz.ravel()))


def read_cases(path=CASES):
    cases = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        name, settings = fields[0], dict(DEFAULTS)
        for field in fields[1:]:
            key, equals, value = field.partition("=")
            if not equals or (key not in DEFAULTS and key not in REQUIRED):
                raise BenchError(f"{path}:{number}: bad setting {field!r}")
            settings[key] = value
        if name in cases or any(key not in settings for key in REQUIRED):
            raise BenchError(f"{path}:{number}: repeated case or missing expect or duration_us")
        try:
            for key, default in DEFAULTS.items():
                settings[key] = type(default)(settings[key])
            settings["duration_us"] = float(settings["duration_us"])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
        if settings["expect"] not in EXPECTS or settings["grid"] not in GRIDS:
            raise BenchError(f"{path}:{number}: unknown expect or grid")
        cases[name] = settings
    if not cases:
        raise BenchError(f"{path} holds no case")
    return cases


def rtl_sources():
    """The RTL with the ring limit's package first, as Icarus needs it before its use."""
    return [PACKAGE] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)


def compile_model(folder, top, sources):
    program = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program),
                             *(str(source) for source in sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    return program


def prbs_plusarg():
    bits = prbs7(PRBS_SEED, 127)
    return f"{sum(int(bit) << k for k, bit in enumerate(bits)):032x}"


def run_case(program, folder, name, case):
    table = folder / f"{name}.ring"
    write_table(ring_table(**GRIDS[case["grid"]]), table)
    log = folder / f"{name}.log"
    arguments = [f"+ring_table={table}", f"+log={log}", f"+prbs={prbs_plusarg()}",
                 f"+duration_us={case['duration_us']}"]
    arguments += [f"+{key}={case[key]}" for key in DEFAULTS
                  if key not in ("grid", "slips", "miss", "clamp")]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True,
                            text=True, cwd=folder, timeout=1800)
    if result.returncode != 0 or "done" not in result.stdout.split():
        raise BenchError(f"case {name}: vvp failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_log(log)


def parse_log(path):
    """States, trace, words and the final line of one case's log."""
    states, trace, words, counts, events, final = [], [], [], [], [], None
    overrides, reads, status, totals, port, locked = [], [], [], [], None, None
    text = Path(path).read_text() if Path(path).exists() else None
    if not text:
        raise BenchError(f"{path} is missing or empty")
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            tag = fields[0]
            if tag in ("S", "T"):
                row = [float(fields[1])] + [int(field) for field in fields[2:8]]
                if len(row) != 7:
                    raise ValueError("short line")
                (states if tag == "S" else trace).append(row)
            elif tag == "W":
                if len(fields) != 5 or len(fields[2]) != 8 or set(fields[2]) - {"0", "1"}:
                    raise ValueError("bad word")
                words.append((float(fields[1]), fields[2][::-1], int(fields[3]), float(fields[4])))
            elif tag == "A":
                counts.append(tuple(int(field) for field in fields[2:5]))
                if len(counts[-1]) != 3:
                    raise ValueError("short line")
            elif tag == "E":
                events.append((float(fields[1]), fields[2]))
            elif tag == "O":
                if len(fields) != 9 or fields[2] not in ("forced", "cleared"):
                    raise ValueError("bad override line")
                overrides.append((float(fields[1]), fields[2], *(int(field) for field in fields[3:])))
            elif tag == "Q":
                if len(fields) != 4:
                    raise ValueError("short line")
                reads.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif tag == "F":
                if len(fields) != 2 + len(TRACE_FIELDS):
                    raise ValueError("short line")
                status.append((float(fields[1]), *(int(field) for field in fields[2:])))
            elif tag == "P":
                if len(fields) != 4:
                    raise ValueError("short line")
                port = {"state": int(fields[2]), "cause": int(fields[3])}
            elif tag == "N":
                if len(fields) != 6:
                    raise ValueError("short line")
                totals.append((float(fields[1]), *(int(field) for field in fields[2:])))
            elif tag == "C":
                if len(fields) != 5:
                    raise ValueError("short line")
                locked = {"offset": int(fields[2]), "ring_mhz": float(fields[3]),
                          "limit_mhz": float(fields[4])}
            elif tag == "R":
                if len(fields) != 8:
                    raise ValueError("short line")
                final = {"time_ns": float(fields[1]), "state": int(fields[2]),
                         "cause": int(fields[3]), "fifo_events": int(fields[4]),
                         "errors": int(fields[5]), "idle_windows": int(fields[6]),
                         "idle_peak": int(fields[7])}
            else:
                raise ValueError(f"unknown tag {tag}")
        except (IndexError, ValueError) as error:
            raise BenchError(f"{path}:{number}: unreadable line ({error}): {line!r}") from None
    if final is None or locked is None:
        raise BenchError(f"{path}: no final line, the run did not finish")
    return {"locked": locked, "states": states, "trace": trace, "words": words, "counts": counts,
            "events": events, "final": final, "overrides": overrides, "reads": reads,
            "status": status, "totals": totals, "port": port}


def prbs_positions(bits):
    """Position in the PRBS7 period of each bit that ends a clean run of seven,
    or -1 where the seven bits before it are not a PRBS7 state."""
    period = prbs7(PRBS_SEED, 127 + 6)
    index = {tuple(period[k:k + 7]): (k + 6) % 127 for k in range(127)}
    positions = np.full(len(bits), -1)
    for k in range(6, len(bits)):
        positions[k] = index.get(tuple(bits[k - 6:k + 1]), -1)
    return positions


def count_slips(bits, stable=16):
    """Slips are changes of the PRBS alignment between stretches where it holds
    for `stable` bits or more; a bit error only disturbs the alignment briefly."""
    bits = [int(bit) for bit in bits]
    if len(bits) < 127:
        raise BenchError(f"{len(bits)} decoded bits are too few to count slips")
    positions = prbs_positions(bits)
    alignment = np.where(positions >= 0, (positions - np.arange(len(bits))) % 127, -1)
    segments, start = [], 6
    for k in range(7, len(bits) + 1):
        if k == len(bits) or alignment[k] != alignment[start]:
            if alignment[start] >= 0 and k - start >= stable:
                segments.append(int(alignment[start]))
            start = k
    if not segments:
        raise BenchError("the decoded bits never hold a PRBS7 alignment")
    return sum(1 for earlier, later in zip(segments, segments[1:]) if earlier != later)


def latency(words, centre=32, spread=4):
    """Largest delay from a word's first bit leaving the pad to the word, over
    words read with the FIFO within `spread` of its centre, in ns."""
    bits = [int(bit) for _, word, _, _ in words for bit in word]
    positions = prbs_positions(bits)
    worst = None
    for index, (time_ns, word, fill, far_phase) in enumerate(words):
        last = 8 * index + 7
        if positions[last] < 0 or abs(fill - centre) > spread:
            continue
        first = (positions[last] - 7) % 127
        now = int(np.floor(far_phase))
        bit_number = now - (now - first) % 127
        delay = far_phase - bit_number
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise BenchError("no word was read with the FIFO centred")
    return worst + SAMPLER_RETIMER_NS


def first_lock(result):
    for time_ns, state, *_ in result["states"]:
        if state == LOCKED:
            return time_ns
    return None


def judge(case, result):
    """True when the case ended as it must."""
    final = result["final"]
    locked_at = first_lock(result)
    after = [state for time_ns, state, *_ in result["states"]
             if locked_at is not None and time_ns > locked_at]
    if case["expect"] == "locked":
        good = locked_at is not None and not after and final["state"] == LOCKED
    elif case["expect"] == "relock":
        good = locked_at is not None and any(state != LOCKED for state in after) \
            and final["state"] == LOCKED
        if case["event"] == "drift":
            good = good and final["fifo_events"] >= 1
    else:
        cause = CAUSES.index(case["expect"])
        good = final["state"] == FAIL and final["cause"] == cause
    if good and case["slips"]:
        good = result["slips"] == 0
    if good and case["clamp"]:
        good = clamp_held(result["locked"])
    return good


def clamp_held(locked):
    """True when the DAC code reached the clamp around the base code and never
    passed it, and the ring stayed below the monitored limit, in LOCKED."""
    return locked["offset"] == CLAMP_CODES and locked["ring_mhz"] < locked["limit_mhz"]


def restart_pulsed(events):
    """True when ring_reset rose after the last restart written through the port."""
    restarts = [time_ns for time_ns, name in events if name == "restart"]
    if not restarts:
        raise BenchError("the case wrote no restart")
    return any(name == "ring_reset" and time_ns > restarts[-1] for time_ns, name in events)


def override_errors(overrides):
    """Override checks that failed. A forced row must show the written band and
    code at the ring and differ from the training's, and a cleared row must show
    the training's own band and code."""
    kinds = {kind for _, kind, *_ in overrides}
    if kinds != {"forced", "cleared"}:
        raise BenchError("the override case logged no forced or no cleared row")
    errors = 0
    for _, kind, want_band, want_code, band, code, training_band, training_code in overrides:
        if kind == "forced":
            good = (band, code) == (want_band, want_code) \
                and (want_band, want_code) != (training_band, training_code)
        else:
            good = (band, code) == (training_band, training_code)
        errors += not good
    return errors


def values_within(status, field, start_ns, end_ns):
    """Values the traced field took from start_ns to end_ns."""
    column = 1 + TRACE_FIELDS.index(field)
    earlier = [row for row in status if row[0] <= start_ns]
    if not earlier:
        raise BenchError(f"the status trace starts after {start_ns:.1f} ns")
    rows = [earlier[-1]] + [row for row in status if start_ns < row[0] <= end_ns]
    return {row[column] for row in rows}


def read_errors(reads, status, latency_ns=READ_LATENCY_NS):
    """Register reads whose value the internal status did not hold within the
    latency before the read."""
    if not reads:
        raise BenchError("the status case logged no register read")
    errors = 0
    for time_ns, address, value in reads:
        if address not in READ_FIELDS:
            raise BenchError(f"read of unknown status address {address:#04x}")
        errors += value not in values_within(status, READ_FIELDS[address],
                                             time_ns - latency_ns, time_ns)
    return errors


def count_errors(totals, latency_ns=READ_LATENCY_NS):
    """Frozen count reads that lag the internal count by more than the latency,
    exceed it, or fail to grow from one read to the next."""
    if len(totals) < 2:
        raise BenchError("the status case logged fewer than two count reads")
    errors = 0
    for _, bits, errors_read, internal_bits, internal_errors in totals:
        errors += not 0 <= internal_bits - bits <= latency_ns
        errors += errors_read > internal_errors
    errors += sum(later[1] <= earlier[1] for earlier, later in zip(totals, totals[1:]))
    return errors


def register_check(case, result):
    """Outcome text and verdict of a case's register checks, or None for a case
    without any."""
    event = case["event"]
    if event == "restart":
        pulsed = restart_pulsed(result["events"])
        return ("ring_reset pulsed" if pulsed else "ring_reset NOT pulsed"), pulsed
    if event == "override":
        errors = override_errors(result["overrides"])
        pulsed = restart_pulsed(result["events"])
        forced = next(row for row in result["overrides"] if row[1] == "forced")
        text = (f"override band {forced[6]} to {forced[2]}, code {forced[7]} to {forced[3]}, "
                f"{errors} override errors, ring_reset {'pulsed' if pulsed else 'NOT pulsed'}")
        return text, errors == 0 and pulsed
    if case["expect"] in FAILURES:
        port = result["port"]
        if port is None:
            raise BenchError("the case logged no STATE and CAUSE read")
        good = port == {"state": FAIL, "cause": CAUSES.index(case["expect"])}
        cause = CAUSES[port["cause"]] if port["cause"] < len(CAUSES) else port["cause"]
        state = STATES[port["state"]] if port["state"] < len(STATES) else port["state"]
        return f"port reads {state} ({cause})", good
    if event == "status":
        errors = read_errors(result["reads"], result["status"])
        wrong_counts = count_errors(result["totals"])
        first, last = result["totals"][0], result["totals"][-1]
        text = (f"{len(result['reads'])} reads, {errors} outside {READ_LATENCY_NS:.0f} ns, "
                f"bit count {first[1]} to {last[1]}, error count {last[2]}, "
                f"{wrong_counts} count errors")
        return text, errors == 0 and wrong_counts == 0
    return None


def flagged_idle(result):
    """True when the watchdog ended training at any time of the run."""
    cause = CAUSES.index("no_transitions")
    rows = result["states"] + [(None, result["final"]["state"], result["final"]["cause"])]
    return any(state == FAIL and row_cause == cause for _, state, row_cause, *_ in rows)


def settled_fill(result, settle_ns=2000.0):
    locked_at = first_lock(result)
    fills = [fill for time_ns, _, fill, _ in result["words"] if time_ns > locked_at + settle_ns]
    if not fills:
        raise BenchError("no word read after the fill settled")
    return min(fills), max(fills)


def plot_trace(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.array(sorted(result["states"] + result["trace"]))
    time_us = rows[:, 0] / 1000.0
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 5.6), dpi=80)
    for axis, column, label in zip(axes, (1, 3, 4, 5), ("state", "band", "DAC code", "fill")):
        axis.step(time_us, rows[:, column], where="post", linewidth=1.0)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].set_yticks(range(len(STATES)))
    axes[0].set_yticklabels(STATES, fontsize=7)
    axes[-1].set_xlabel("time (µs)")
    axes[0].set_title("training, nominal case, logic bench on the ring model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def reset_unknowns(program, folder):
    table = folder / "reset.ring"
    write_table(ring_table(**DESIGNED_GRID), table)
    result = subprocess.run(["vvp", "-n", str(program), "+reset_test", f"+ring_table={table}"],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    lines = [line.split() for line in result.stdout.splitlines()]
    values = [int(line[1]) for line in lines if len(line) == 2 and line[0] == "reset_unknowns"]
    if result.returncode != 0 or len(values) != 1:
        raise BenchError(f"reset test failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = read_cases()
    program = compile_model(folder, "logic_bench", rtl_sources() + MODEL)

    with ThreadPoolExecutor(PROCESSES) as pool:
        reset_run = pool.submit(reset_unknowns, program, folder)
        runs = {name: pool.submit(run_case, program, folder, name, case)
                for name, case in cases.items()}
        results = {name: run.result() for name, run in runs.items()}
        unknowns = reset_run.result()

    lock_failures, register_failures, flagged, figures, verdicts = 0, 0, 1, {}, {}
    for name, case in cases.items():
        result = results[name]
        if case["slips"]:
            bits = [bit for _, word, _, _ in result["words"] for bit in word]
            result["slips"] = count_slips(bits)
            figures[f"slips_{name}"] = result["slips"]
        good = judge(case, result)
        final = result["final"]
        locked_at = first_lock(result)
        outcome = f"{STATES[final['state']]}"
        if final["state"] == FAIL:
            outcome += f" ({CAUSES[final['cause']]})"
        if locked_at is not None:
            outcome += f", first lock at {locked_at / 1000:.1f} us"
        outcome += f", FIFO events {final['fifo_events']}"
        if "slips" in result:
            outcome += f", slips {result['slips']}"
        if case["clamp"]:
            locked = result["locked"]
            outcome += (f", DAC code up to {locked['offset']} from the base code, ring up to"
                        f" {locked['ring_mhz']:.1f} MHz against {locked['limit_mhz']:.1f} MHz")
        if case["expect"] != "no_transitions":
            outcome += (", no_transitions FLAGGED" if flagged_idle(result)
                        else ", no_transitions not flagged")
            outcome += f" (idle windows {final['idle_windows']}, peak count {final['idle_peak']})"
        registers = register_check(case, result)
        if registers is not None:
            outcome += f", {registers[0]}"
            if not registers[1] and not case["miss"]:
                register_failures += 1
        registers_good = registers is None or registers[1]
        verdict = "met" if good and registers_good else ("listed miss" if case["miss"] else "MISSED")
        verdicts[name] = good and registers_good
        print(f"case {name}: {outcome}: {verdict}")
        if case["expect"] == "no_transitions":
            flagged = flagged if good else 0
        elif not good and not case["miss"]:
            lock_failures += 1

    nominal = results["nominal"]
    locked_at = first_lock(nominal)
    if locked_at is None:
        raise BenchError("the nominal case never locked, so it gives no latency or training time")
    fills = [settled_fill(results[name]) for name, case in cases.items()
             if case["spread_khz"] > 0 and case["ppm"] == 300 and first_lock(results[name])]
    if not fills:
        raise BenchError("no spread case with +300 ppm locked")

    figures.update({
        "lock_failures": lock_failures,
        "register_failures": register_failures,
        "no_transition_flagged": flagged,
        "acquisition_flagged": int(judge(cases["no_band"], results["no_band"])),
        "ring_flagged": int(judge(cases["dead_ring"], results["dead_ring"])),
        "overspeed_flagged": int(verdicts["overspeed"]),
        "clamp_held": int(verdicts["ring_clamp"]),
        "clamp_offset_codes": results["ring_clamp"]["locked"]["offset"],
        "clamp_ring_mhz": results["ring_clamp"]["locked"]["ring_mhz"],
        "latency_ns": latency(nominal["words"]),
        "reset_unknowns": unknowns,
        "fill_min": min(low for low, _ in fills),
        "fill_max": max(high for _, high in fills),
        "training_us": (locked_at - 100.0) / 1000.0,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # the committed plot is refreshed only on request, so that a run leaves doc/ alone
    plot_trace(nominal, folder / PLOT.name)
    if "--plot" in sys.argv:
        plot_trace(nominal, PLOT)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
