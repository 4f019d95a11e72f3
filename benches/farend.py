"""Far-end transmitter of the lane benches.

The levels are open-circuit values, so a matched 100 ohm load sees 800 mVppd.
A positive ppm is a faster far end, whose unit interval is 1 ns / (1 + ppm 1e-6).
"""

import re

import numpy as np

UI = 1e-9               # s, nominal unit interval
EDGE = 80e-12           # s, 0-100 %
VCM = 1.2               # V, open-circuit common mode
VSWING = 0.4            # V, open-circuit swing of each side about VCM
RSOURCE = 50.0          # ohm, each side


def prbs7(seed, count):
    """`count` bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit `seed`, whose
    bit 0 is the newest bit b[-1] and bit 6 is b[-7]."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"seed must be an integer, not {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1..127, not {seed}")
    if count < 0:
        raise ValueError(f"count must be >= 0, not {count}")
    state = int(seed)
    bits = np.empty(int(count), dtype=np.int8)
    for n in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1       # b[n-7] xor b[n-6]
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def unit_interval(ppm=0.0, ui=UI):
    """The far end's unit interval at a frequency offset of `ppm`."""
    return ui / (1 + ppm * 1e-6)


def spice_lines(bits, ppm=0.0, start=0.0, nodes=("inp", "inn"), name="fe",
                ui=UI, edge=EDGE):
    """SPICE lines of the far end driving `nodes`, and the launch time of every
    bit.  A change of level is a ramp of `edge` centred on the launch time, and
    the sources start (and take their DC point) at the level of bit 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if start < 0:
        raise ValueError("start must be >= 0")
    step = unit_interval(ppm, ui)
    if not edge < step:
        raise ValueError("the edge must be shorter than the unit interval")
    edges = start + step * np.arange(bits.size)
    lines = [f"* far end: {bits.size} bits, UI {step * 1e12:.6f} ps ({ppm:+g} ppm),"
             f" first bit at {start * 1e9:.6g} ns"]
    for side, node, sign in (("p", nodes[0], 1), ("n", nodes[1], -1)):
        level = VCM + sign * VSWING * (2 * bits - 1)
        points = [(0.0, level[0])]
        for k in np.flatnonzero(np.diff(bits)) + 1:
            points += [(edges[k] - edge / 2, level[k - 1]), (edges[k] + edge / 2, level[k])]
        src = f"{name}s{side}"
        lines.append(f"v{name}{side} {src} 0 pwl(")
        for i in range(0, len(points), 4):
            lines.append("+ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in points[i:i + 4]))
        lines.append("+ )")
        lines.append(f"r{name}{side} {src} {node} {RSOURCE:g}")
    return lines, edges


def timing_in_deck(text):
    """Unit interval and first launch (s) from the far end's comment line in a deck."""
    found = re.findall(r"^\* far end: \d+ bits, UI ([0-9.]+) ps \([^)]*\), first bit at ([0-9.eE+-]+) ns$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} far-end lines, one is needed")
    ui_ps, start_ns = found[0]
    return float(ui_ps) * 1e-12, float(start_ns) * 1e-9
