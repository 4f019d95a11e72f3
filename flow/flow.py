import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402
from benches.spice import BenchError  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CLOCK_GROUPS = ("ckl", "ckl_ring", "clk_half", "ref_clk")
BIT_RATE = 1e9
MAX_CORES = 3
ACTIVITY_SCOPE = "activity_bench/bench/dut"


class FlowError(BenchError):
    pass


def read_report(path):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path.read_text(errors="replace")


# report parsers

def group_slacks(text, kind):
    """Worst slack of each path group in a report_checks -format end report."""
    heading = {"max": "max_delay/setup", "min": "min_delay/hold"}[kind]
    slacks, group = {}, None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(("max_delay/setup group", "min_delay/hold group")):
            group = fields[2] if line.startswith(heading) else None
            continue
        if line.startswith("Startpoint:"):
            group = None
        if group is None or not fields or fields[-1] not in ("(MET)", "(VIOLATED)"):
            continue
        try:
            slack = float(fields[-2])
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if (slack < 0) != (fields[-1] == "(VIOLATED)"):
            raise FlowError(f"slack and verdict disagree: {line!r}")
        slacks[group] = min(slack, slacks.get(group, slack))
    return slacks


def worst_slack(text, kind, groups=CLOCK_GROUPS):
    slacks = group_slacks(text, kind)
    missing = [group for group in groups if group not in slacks]
    if missing:
        raise FlowError(f"no {kind} path group for {', '.join(missing)} in the timing report")
    return min(slacks.values())


def route_violations(text):
    """DRC count at the end of the last detailed routing, which follows antenna repair."""
    last = text.rpartition("Start detail routing")[2]
    counts = re.findall(r"Number of violations = (\d+)\.", last)
    if not counts or "Complete detail routing" not in last:
        raise FlowError("detailed routing reports no final violation count")
    return int(counts[-1])


def antenna_violations(text):
    nets = re.search(r"ANT-0002\]\s+Found (\d+) net violations", text)
    pins = re.search(r"ANT-0001\]\s+Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("check_antennas reports no violation count")
    return int(nets.group(1))


def tagged_value(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name} is missing or repeated in the report")
    try:
        return float(values[0])
    except ValueError:
        raise FlowError(f"{name} = {values[0]} is not a number") from None


def total_power_w(text):
    rows = [line.split() for line in text.splitlines() if line.startswith("Total")]
    rows = [row for row in rows if len(row) >= 5]
    if len(rows) != 1:
        raise FlowError("report_power holds no single Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0][1:5])
    except ValueError:
        raise FlowError(f"unparsed power row: {' '.join(rows[0])}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power row does not add up: {' '.join(rows[0])}")
    return total


def annotated_share(text):
    """Share of pins whose activity is annotated, from report_activity_annotation."""
    counts = dict(re.findall(r"^(vcd|saif|input|user|unannotated)\s+(\d+)$", text, re.MULTILINE))
    if "unannotated" not in counts or len(counts) < 2:
        raise FlowError("report_activity_annotation holds no annotated and unannotated counts")
    total = sum(int(count) for count in counts.values())
    if total == 0:
        raise FlowError("no pin takes part in the activity annotation")
    return 1 - int(counts["unannotated"]) / total


# switching activity

def vcd_activity(text, scope):
    """Toggle density (per ns) and duty of every bit under scope, up to $dumpoff."""
    tokens = iter(text.split())
    path, bits, scale = [], {}, None
    for token in tokens:
        if token == "$timescale":
            unit = "".join(iter(lambda: next(tokens), "$end"))
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
            if not match:
                raise FlowError(f"unread VCD timescale {unit!r}")
            exponent = {"s": 9, "ms": 6, "us": 3, "ns": 0, "ps": -3, "fs": -6}[match.group(2)]
            scale = int(match.group(1)) * 10.0 ** exponent
        elif token == "$scope":
            _, name, _ = next(tokens), next(tokens), next(tokens)
            path.append(name)
        elif token == "$upscope":
            path.pop()
            next(tokens)
        elif token == "$var":
            fields = list(iter(lambda: next(tokens), "$end"))
            width, code, name = int(fields[1]), fields[2], fields[3]
            if path[:len(scope)] != scope:
                continue
            prefix = ".".join(path[len(scope):] + [name])
            if len(fields) > 4:
                high, _, low = fields[4].strip("[]").partition(":")
                high, low = int(high), int(low or high)
                step = -1 if high >= low else 1
                indices = range(high, low + step, step)
            else:
                indices = range(width - 1, -1, -1) if width > 1 else [None]
            names = [prefix if index is None else f"{prefix}[{index}]" for index in indices]
            if len(names) != width:
                raise FlowError(f"VCD variable {prefix} has {len(names)} names for width {width}")
            bits.setdefault(code, []).append(names)
        elif token == "$enddefinitions":
            next(tokens)
            break
    if scale is None or not bits:
        raise FlowError(f"the VCD holds no timescale or no variable under {'.'.join(scope)}")

    state, start, now = {}, None, None

    def change(code, value):
        for names in bits.get(code, ()):
            padded = value.rjust(len(names), "x" if value[0] in "xz" else "0")[-len(names):]
            for name, bit in zip(names, padded):
                level, since, toggles, high = state.get(name, ("x", now, 0, 0.0))
                if level == "1":
                    high += now - since
                if {level, bit} == {"0", "1"}:
                    toggles += 1
                state[name] = (bit, now, toggles, high)

    for token in tokens:
        if token.startswith("#"):
            now = int(token[1:]) * scale
            start = now if start is None else start
        elif token == "$dumpoff":
            break
        elif token == "$comment":
            for _ in iter(lambda: next(tokens), "$end"):
                pass
        elif token.startswith(("b", "B")):
            code = next(tokens)
            if now is not None:
                change(code, token[1:].lower())
        elif token.startswith(("r", "R")):
            next(tokens)
        elif token[0] in "01xzXZ" and now is not None:
            change(token[1:], token[0].lower())
    if start is None or now is None or now <= start:
        raise FlowError("the VCD holds no time window")
    window = now - start
    activity = {}
    for name, (level, since, toggles, high) in state.items():
        high += now - since if level == "1" else 0.0
        activity[name] = (toggles / window, high / window)
    return window, activity


def write_activity(activity, path):
    lines = [f"annotate_net {{{name}}} {density:.6g} {duty:.4f}"
             for name, (density, duty) in sorted(activity.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# stages

def openroad(folder, script, log, environment):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, **environment), timeout=1800)
    text = read_report(folder / log)
    if result.returncode != 0:
        raise FlowError(f"openroad {script.name} failed, see {folder / log}:\n{text[-1500:]}")
    return text


def record_activity(folder):
    """VCD of the nominal case after lock, from the logic bench's own testbench."""
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    sources = logic.rtl_sources() + [ROOT / "flow" / "activity_bench.sv"] + logic.MODEL
    program = logic.compile_model(folder, "activity_bench", sources)
    result = logic.run_case(program, folder, "nominal", logic.read_cases()["nominal"])
    if logic.first_lock(result) is None or not vcd.exists() or vcd.stat().st_size == 0:
        raise FlowError("the nominal case gave no locked stretch to record")
    return vcd


def run_flow(folder, cores):
    environment = dict(os.environ, BARSO_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={folder}",
               f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={cores}"]
    with open(folder / "flow.log", "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see {folder / 'flow.log'}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = min(MAX_CORES, os.cpu_count() or 1)
    start = time.monotonic()

    vcd = record_activity(folder / "activity")
    _, activity = vcd_activity(vcd.read_text(), ACTIVITY_SCOPE.split("/"))
    write_activity(activity, vcd.with_suffix(".tcl"))
    run_flow(folder, cores)
    results = folder / "results" / "sky130hd" / "barso" / "base"
    logs = folder / "logs" / "sky130hd" / "barso" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        read_report(results / name)

    common = {"BARSO_ROOT": str(ROOT), "FINAL_ODB": str(results / "6_final.odb"),
              "FINAL_SPEF": str(results / "6_final.spef")}
    figures = {}
    for corner, liberty in CORNERS.items():
        text = openroad(folder, ROOT / "flow" / "timing.tcl", f"timing_{corner}.log",
                        dict(common, CORNER_LIBERTY=str(liberty)))
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        figures["ckl_period_ns"] = tagged_value(text, "ckl_period_ns")
        figures["ring_counter_period_ns"] = tagged_value(text, "ring_counter_period_ns")

    figures["route_violations"] = route_violations(read_report(logs / "5_2_route.log"))

    text = openroad(folder, ROOT / "flow" / "layout.tcl", "layout.log",
                    dict(common, CORNER_LIBERTY=str(TYPICAL), ACTIVITY_VCD=str(vcd),
                         ACTIVITY_SCOPE=ACTIVITY_SCOPE,
                         ACTIVITY_TCL=str(vcd.with_suffix(".tcl"))))
    figures["antenna_violations"] = antenna_violations(text)
    figures["cell_count"] = int(tagged_value(text, "cell_count"))
    figures["core_area_um2"] = tagged_value(text, "core_area_um2")
    figures["activity_annotated_share"] = annotated_share(text)
    figures["activity_register_share"] = tagged_value(text, "register_outputs_annotated") \
        / tagged_value(text, "register_outputs")
    power_w = total_power_w(text)
    figures["logic_power_mw"] = power_w * 1e3
    figures["logic_energy_pj_per_bit"] = power_w / BIT_RATE * 1e12

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_minutes"] = (time.monotonic() - start) / 60
    figures["flow_cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["flow_peak_memory_mb"] = usage.ru_maxrss / 1024
    figures["flow_cores"] = cores
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
