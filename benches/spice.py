import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# reltol of 3e-3 and KLU take a lane corner from about 7 to 3.5 CPU seconds a ns
RELTOL = 3e-3
SPEED = f".option reltol={RELTOL:g} klu"
SOURCE_OHMS = 1e3
EDGE_S = 100e-12
# far end's common mode and source resistance, for decks with quiet pads
PAD_CM = 1.2
PAD_OHMS = 50.0
RING_RESET_S = 2e-9
# ngspice processes a bench runs at once. Each holds the kit's models in up to
# 2 GB and signoff runs a bench on every core, so a bench that ran two or three
# at once took a whole run out of memory.
SIMULATIONS_AT_ONCE = 1

# the kit's binned models fail BSIM's parameter check at ss and ff for some
# standard-cell and DAC devices; ngspice clamps the value and goes on
KIT_PARAMETER_WARNINGS = (
    r"Warning: (Eta0|Pdibl1|Pdibl2) = \S+ is negative\.",
    r"Warning: A2 = \S+ is larger than 1\. A2 is set to 1 and A1 is set to 0\.",
)


class BenchError(RuntimeError):
    pass


def speed(reltol=RELTOL):
    return f".option reltol={reltol:g} klu"


def ring_wires():
    """The slice top's estimated wires outside the ring, for benches that place the ring themselves."""
    lines = [f"cw_ph{k} ph{k} 0 9f" for k in range(20)]
    return lines + ["cw_cka cka 0 22f", "cw_ckb ckb 0 22f", "cw_ckl ckl 0 15f"]


def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "name": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def subcircuits(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def cells(where, stand_ins=()):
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


def held(node, level, source_ohms=SOURCE_OHMS):
    return [f"v{node} {node}s 0 {level:.6g}", f"r{node} {node}s {node} {source_ohms:g}"]


def stepped(node, before, after, at, source_ohms=SOURCE_OHMS):
    return [f"v{node} {node}s 0 pwl(0 {before:.6g} {at:.6g} {before:.6g} {at + EDGE_S:.6g} {after:.6g})",
            f"r{node} {node}s {node} {source_ohms:g}"]


def code_levels(code, vdd):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return {f"d{k}": vdd * ((code >> k) & 1) for k in range(5)}


def band_levels(band, vdd):
    if not 0 <= band <= 3:
        raise BenchError(f"band {band} is outside 0 to 3")
    return {"band0": vdd * (band & 1), "band1": vdd * (band >> 1)}


def slice_lines(vdd, band, code, release=RING_RESET_S):
    """The slice top with band and code held and rst released at `release` (None holds it),
    every control through a source resistance. The pads are the caller's."""
    samples = " ".join(f"s{k}" for k in range(20))
    codes = " ".join(f"d{k}" for k in range(5))
    lines = [f".include {ROOT / 'circuits' / 'rx_slice.spice'}", f"vsup vdd 0 {vdd}",
             f"xslice padp padn band0 band1 {codes} rst {samples} ckl vdd 0 rx_slice"]
    for node, level in {**band_levels(band, vdd), **code_levels(code, vdd)}.items():
        lines += held(node, level)
    lines += held("rst", vdd) if release is None else stepped("rst", vdd, 0.0, release)
    return lines


def quiet_slice_lines(vdd, band, code, release):
    """The slice top as slice_lines gives it, with the pads held at the far end's common mode."""
    lines = slice_lines(vdd, band, code, release)
    return lines + held("padp", PAD_CM, PAD_OHMS) + held("padn", PAD_CM, PAD_OHMS)


class Session:
    """One ngspice process fed batches of commands through a pipe.

    Expanding the kit's models costs most of a short run, so a bench keeps one
    process for many transients. The log is checked after every batch, as
    run_ngspice checks a whole run.
    """

    def __init__(self, folder, title, body):
        self.folder = Path(folder)
        self.count = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(title + "\n" + "\n".join(body) + "\n.end\n")
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def batch(self, commands, allowed=()):
        """Run commands; a log line in allowed, exactly as printed, does not void the batch."""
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
        trouble = log_trouble("".join(line for line in text if line.strip() not in allowed))
        if trouble:
            raise BenchError(f"ngspice failed in {self.folder}: {trouble}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def run_ngspice(folder, title, body):
    folder = Path(folder)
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
    warnings fail a run. Three kinds pass: a failed gmin step, after which
    ngspice goes on to source stepping, a failed source step that ngspice's
    transient operating point then completes (an operating point that still
    fails is an error), and the kit's parameter-check warnings, exactly as
    printed.
    """
    lines = [line.strip() for line in text.splitlines()]
    for index, line in enumerate(lines):
        if re.search(r"gmin stepping failed", line, re.IGNORECASE):
            continue
        if line == "Warning: source stepping failed" and lines[index + 1:index + 3] == [
                "Note: Transient op started", "Note: Transient op finished successfully"]:
            continue
        if any(re.fullmatch(pattern, line) for pattern in KIT_PARAMETER_WARNINGS):
            continue
        if re.search(r"error|warning|fatal|aborted|timestep too small|singular", line, re.IGNORECASE):
            return line
    return None


def rising_edges(times, volts, level, after=0.0):
    above = volts >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = times[index], times[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[edges > after]
