import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import BenchError  # noqa: E402
from flow import flow  # noqa: E402

TOP = "rx_top"
TYPICAL = flow.TYPICAL
CKL_PERIOD_NS = 4.0
REF_PERIOD_NS = 40.0


class PowerError(BenchError):
    pass


def synthesise(folder, root=ROOT):
    """Netlist of the receive logic on sky130_fd_sc_hd at tt with its hierarchy kept."""
    sources = " ".join(str(path) for path in sorted((root / "rtl").glob("*.sv")))
    netlist = folder / "logic.v"
    script = (f"read_liberty -lib {TYPICAL}\n"
              f"read_slang -D SYNTHESIS {sources} --top {TOP} --keep-hierarchy\n"
              f"hierarchy -top {TOP}\nsynth -top {TOP}\n"
              f"dfflibmap -liberty {TYPICAL}\nabc -liberty {TYPICAL}\nopt_clean\n"
              f"write_verilog -noattr {netlist}\n")
    (folder / "synth.ys").write_text(script)
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-s",
                             str(folder / "synth.ys")], capture_output=True, text=True,
                            timeout=1800)
    if result.returncode != 0 or not netlist.exists():
        raise PowerError(f"yosys failed, see {folder / 'synth.log'}")
    return netlist


def module_blocks(text):
    """Each module of a Yosys netlist by its RTL name (the part before '$')."""
    blocks = {}
    for match in re.finditer(r"^module\s+\\?(\S+?)\s*\((.*?)^endmodule", text, re.M | re.S):
        blocks[match.group(1).split("$")[0]] = match.group(2)
    if not blocks:
        raise PowerError("the netlist holds no module")
    return blocks


def flops_by_module(text):
    """Flip-flops of each module by clock net, a net that leaves a clock gate of
    the same module named by the gate's instance."""
    counts = {}
    for name, body in module_blocks(text).items():
        gated = {}
        for instance, pins in re.findall(r"^\s*\\?clock_gate\S*\s+\\?(\S+)\s*\((.*?)\);", body,
                                         re.M | re.S):
            match = re.search(r"\.gated\(([^()]*)\)", pins)
            if not match:
                raise PowerError(f"{name}: clock gate {instance} without its gated pin")
            gated[match.group(1).strip()] = instance
        clocks = collections.Counter()
        for cell, pins in re.findall(r"^\s*(sky130_fd_sc_hd__df\w+)\s+\S+\s*\((.*?)\);", body,
                                     re.M | re.S):
            match = re.search(r"\.CLK\(([^()]*)\)", pins)
            if not match:
                raise PowerError(f"{name}: flip-flop {cell} without a clock pin")
            net = match.group(1).strip()
            clocks[gated.get(net, net)] += 1
        if clocks:
            counts[name] = dict(clocks)
    return counts


def instance_power(text):
    """Total power in W of each instance row of report_power -instances, and of the design."""
    rows, total = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["Total"] and len(fields) >= 5:
            if total is not None:
                raise PowerError("report_power holds more than one Total row")
            total = flow.total_power_w(line)
        elif len(fields) == 5 and re.fullmatch(r"[-+.\deE]+", fields[0]):
            try:
                internal, switching, leakage, power = (float(value) for value in fields[:4])
            except ValueError:
                raise PowerError(f"unparsed power row: {line}") from None
            if abs(internal + switching + leakage - power) > 1e-3 * max(power, 1e-12):
                raise PowerError(f"power row does not add up: {line}")
            rows[fields[4]] = power
    if total is None or not rows:
        raise PowerError("report_power holds no Total row or no instance row")
    return total, rows


def power_script(netlist, activity):
    return "\n".join([
        f"read_liberty {TYPICAL}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name ckl -period {CKL_PERIOD_NS} [get_ports ckl]",
        f"create_clock -name ref_clk -period {REF_PERIOD_NS} [get_ports ref_clk]",
        # RTL names are dotted, the netlist's hierarchy uses slashes
        "set annotated {}",
        "proc annotate_net {name density duty} {",
        "  set net [sta::find_net [string map {. /} $name]]",
        "  if {$net eq \"NULL\" || $net eq \"\"} { return }",
        "  set pins [get_pins -quiet -of_objects $net -filter \"direction==output\"]",
        "  if {[llength $pins]} { set_power_activity -pins $pins -density $density -duty $duty }",
        "  foreach pin $pins { dict set ::annotated [get_full_name $pin] 1 }",
        "}",
        f"read_vcd -scope {flow.ACTIVITY_SCOPE} {activity}",
        f"source {activity.with_suffix('.tcl')}",
        "set outputs [all_registers -output_pins]",
        "set found 0",
        "foreach pin $outputs { if {[dict exists $annotated [get_full_name $pin]]} { incr found } }",
        "puts \"register_outputs = [llength $outputs]\"",
        "puts \"register_outputs_annotated = $found\"",
        "report_power -digits 6 -instances [concat [get_cells *] [get_cells rx_logic/*]]",
        "report_power -digits 6",
        "",
    ])


def routed_script(listing):
    """Power of each instance of a flow run's routed design at tt, loaded and
    annotated by the flow's own power set-up."""
    return "\n".join([
        f"source {ROOT / 'flow' / 'power_setup.tcl'}",
        f"set listing [open {listing} w]",
        "foreach cell [get_cells *] {",
        "  set name [get_full_name $cell]",
        "  set gated [get_pins -quiet $name/GCLK]",
        "  set net [expr {[llength $gated] ? [get_full_name [get_nets -of_objects $gated]] : \"-\"}]",
        "  puts $listing \"cell $name [get_property $cell ref_name] $net\"",
        "}",
        "close $listing",
        "report_power -digits 6 -instances [get_cells *]",
        "report_power -digits 6",
        "",
    ])


def routed_environment(flow_folder):
    results = flow_folder / "results" / "sky130hd" / "barso" / "base"
    activity = flow_folder / "activity" / "activity.vcd"
    return dict(os.environ, BARSO_ROOT=str(ROOT), CORNER_LIBERTY=str(TYPICAL),
                FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                ACTIVITY_SCOPE=flow.ACTIVITY_SCOPE, ACTIVITY_VCD=str(activity),
                ACTIVITY_TCL=str(activity.with_suffix(".tcl")))


def tree_root(name):
    """Root net of a clock tree buffer or dummy load from its name
    (clkbuf_3_7__f_net65_regs, clkload12, clknet_leaf_4_ckl_regs)."""
    root = re.sub(r"^(clkbuf|clknet)_", "", name)
    root = re.sub(r"^((\d+|leaf|f|regs|)_)*", "", root)
    return re.sub(r"_regs$", "", root)


def routed_groups(listing, report):
    """Power in W and cell count of each group of the routed design: flip-flops
    by module, clock tree buffers by the clock they carry, clock gates and dummy
    loads, buffers by the step that placed them, and the remaining datapath."""
    cells, gates = {}, {}
    for line in listing.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "cell":
            raise PowerError(f"unparsed cell line: {line!r}")
        _, name, master, gated = fields
        cells[name] = master.removeprefix("sky130_fd_sc_hd__")
        if gated != "-":
            gates[gated] = "clk_half" if name.endswith("half_gate.latch_gate") \
                else name.removesuffix(".latch_gate")
    total, rows = instance_power(report)
    groups = collections.defaultdict(lambda: [0, 0.0])
    for escaped, power in rows.items():
        name = escaped.replace("\\", "")
        if name not in cells:
            raise PowerError(f"{name} has power but is not in the cell listing")
        cell = cells[name]
        if re.match(r"(fill|tapvpwrvgnd|decap)", cell):
            continue
        if name.startswith("clkbuf_") or name == "capture_clock_buffer":
            root = "capture branch" if name == "capture_clock_buffer" else tree_root(name)
            group = f"clock tree {gates.get(root, root)}"
        elif name.startswith("clkload"):
            group = "clock dummy loads"
        elif cell.startswith("dlclkp"):
            group = "clock gates"
        elif re.match(r"(df|edf|sdf)", cell):
            parts = name.split(".")
            module = parts[1] if parts[0] == "rx_logic" and len(parts) > 2 \
                else parts[0] if len(parts) > 1 else "rx_top"
            group = f"flip-flops {module}"
        elif name.startswith("place"):
            group = "placement buffers"
        elif name.startswith(("hold", "slow_hold")):
            group = "hold buffers"
        elif name.startswith(("input", "output")):
            group = "port buffers"
        elif name.startswith(("rebuffer", "split", "wire")):
            group = "repair buffers"
        else:
            group = "datapath"
        groups[group][0] += 1
        groups[group][1] += power
    counted = sum(power for _, power in groups.values())
    if abs(counted - total) > 1e-3 * total:
        raise PowerError(f"the groups add up to {counted:.6g} W against a total of {total:.6g} W")
    return total, {group: tuple(value) for group, value in groups.items()}


def routed(flow_folder, folder):
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "cells.txt"
    script = folder / "routed.tcl"
    script.write_text(routed_script(listing))
    log = folder / "routed.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(script)], stdout=output, stderr=subprocess.STDOUT,
                                env=routed_environment(flow_folder.resolve()), timeout=1800)
    text = flow.read_report(log)
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
        raise PowerError(f"openroad failed, see {log}")
    return routed_groups(flow.read_report(listing), text)


def estimate(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = synthesise(folder, root)
    flops = flops_by_module(netlist.read_text())
    vcd = flow.record_activity(folder / "activity")
    _, activity = flow.vcd_activity(vcd.read_text(), flow.ACTIVITY_SCOPE.split("/"))
    flow.write_activity(activity, vcd.with_suffix(".tcl"))
    script = folder / "power.tcl"
    script.write_text(power_script(netlist, vcd))
    log = folder / "power.log"
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], stdout=output,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = flow.read_report(log)
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise PowerError(f"sta failed, see {log}")
    total, rows = instance_power(text)
    share = flow.tagged_value(text, "register_outputs_annotated") \
        / flow.tagged_value(text, "register_outputs")
    return flops, total, rows, share


def main():
    parser = argparse.ArgumentParser(description="flip-flops by module and a relative power "
                                     "estimate of the receive logic at tt, ideal clocks, no wires")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "power")
    parser.add_argument("--routed", type=Path, help="a flow run's folder, whose routed design "
                        "is broken down by group instead")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    if arguments.routed:
        total, groups = routed(arguments.routed, folder)
        for group, (count, power) in sorted(groups.items(), key=lambda row: -row[1][1]):
            print(f"routed_mw {group} = {power * 1e3:.3f} ({count} cells)")
        print(f"routed_mw total = {total * 1e3:.3f}")
        return
    flops, total, rows, share = estimate(folder)
    for module, clocks in sorted(flops.items()):
        listed = ", ".join(f"{clock} {count}" for clock, count in sorted(clocks.items()))
        print(f"flops {module}: {listed}")
    for instance, power in sorted(rows.items(), key=lambda row: -row[1]):
        if not re.fullmatch(r"(rx_logic/)?_\d+_", instance):
            print(f"power_mw {instance} = {power * 1e3:.3f}")
    print(f"power_mw total = {total * 1e3:.3f}")
    print(f"register_share_annotated = {share:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic power failed: {error}", file=sys.stderr)
        sys.exit(1)
