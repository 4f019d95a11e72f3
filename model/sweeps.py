import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

CORNERS = ("tt", "slow", "fast")
JITTER_HZ = 10e3
JTOL_MIN_UIPP = 4.0
RATE_OFFSET_PPM = 300.0
RATES_HZ = (20e3, 22e3, 24e3, 26e3, 28e3, 30e3, 32e3, 33e3, 34e3, 36e3, 38e3, 40e3)
OFFSETS_PPM = (-2000.0, -1500.0, -1000.0, -500.0, 0.0, 300.0, 500.0, 1000.0, 1500.0, 2000.0)
OFFSET_RATES_HZ = (30e3, 33e3)


def fifo_margin(fill_min, fill_max):
    """Bits from the settled fill range to the nearer end of the usable fill, negative outside it."""
    low, high = float(fill_min), float(fill_max)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError("fill range is not a number")
    if low > high:
        raise ValueError(f"fill range runs backwards, {low:g} to {high:g}")
    return min(low - loop.FILL_LOW, loop.FILL_HIGH - high)


def failures(point):
    """What a sweep point misses, as short phrases; empty when it passes."""
    missed = []
    if point["margin"] < 0:
        missed.append(f"fill leaves {loop.FILL_LOW} to {loop.FILL_HIGH}")
    if not point["jtol_uipp"] >= JTOL_MIN_UIPP:
        missed.append(f"jtol under {JTOL_MIN_UIPP:g} UIpp")
    return missed


def worst(points):
    """The point of least FIFO margin and the point of least tolerance."""
    if not points:
        raise ValueError("no sweep points")
    return min(points, key=lambda point: point["margin"]), min(points, key=lambda point: point["jtol_uipp"])


def load_corner(folder):
    """The loop model of one blocks run, built as the blocks bench builds it."""
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run the blocks bench at this corner first")
    try:
        kept = json.loads(path.read_text())
        table = np.asarray(kept["table"], float)
        band, code, tau, span = int(kept["band"]), int(kept["code"]), float(kept["tau"]), kept["span"]
    except (json.JSONDecodeError, KeyError, TypeError) as garbled:
        raise ValueError(f"{path} is garbled: {garbled!r}") from None
    if not tau > 0:
        raise ValueError(f"{path} holds a filter constant of {tau:g} s")
    # a closed eye leaves no phase to sample, as in the blocks bench
    return loop.Loop(table, band, code, tau, span=tuple(span) if span else (0.5, 0.5)), span is not None


def sweep_point(job):
    corner, folder, sweep, value = job
    model, open_eye = load_corner(folder)
    if sweep == "rate":
        rates, offset = (value,), RATE_OFFSET_PPM
    else:
        rates, offset = OFFSET_RATES_HZ, value
    settled = loop.settled_fill(model, spread_rates=rates, offset_ppm=offset)
    jtol = loop.tolerance(model, JITTER_HZ, spread_rates=rates, offset_ppm=offset) if open_eye else 0.0
    point = {"corner": corner, "sweep": sweep, "value": value, "fill_min": settled["fill_min"],
             "fill_max": settled["fill_max"], "margin": fifo_margin(settled["fill_min"], settled["fill_max"]),
             "jtol_uipp": jtol}
    point["failures"] = failures(point)
    return point


def label(point):
    if point["sweep"] == "rate":
        return f"{point['value'] / 1e3:g} kHz"
    return f"{point['value']:+g} ppm"


def rst_table(points):
    rows = [("Corner", "Point", "Fill range", "FIFO margin", "Jitter tolerance", "Result")]
    for point in points:
        rows.append((point["corner"], label(point), f"{point['fill_min']:.0f} to {point['fill_max']:.0f}",
                     f"{point['margin']:.0f} bits", f"{point['jtol_uipp']:.0f} UIpp",
                     ", ".join(point["failures"]) or "pass"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def plot(points, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), dpi=100, sharex="col")
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for column, (sweep, scale, name) in enumerate((("rate", 1e-3, "spread rate (kHz), +300 ppm"),
                                                   ("offset", 1.0, "offset (ppm), worst of 30 and 33 kHz"))):
        for corner, colour in colours.items():
            chosen = [point for point in points if point["corner"] == corner and point["sweep"] == sweep]
            if not chosen:
                continue
            x = np.array([point["value"] for point in chosen]) * scale
            low = np.array([point["fill_min"] for point in chosen])
            high = np.array([point["fill_max"] for point in chosen])
            axes[0, column].fill_between(x, low, high, color=colour, alpha=0.25, step="mid")
            axes[0, column].plot(x, low, color=colour, drawstyle="steps-mid", label=corner)
            axes[0, column].plot(x, high, color=colour, drawstyle="steps-mid")
            axes[1, column].plot(x, [point["jtol_uipp"] for point in chosen], color=colour, marker="o",
                                 markersize=3, label=corner)
        for level in (loop.FILL_LOW, loop.FILL_HIGH):
            axes[0, column].axhline(level, color="black", linewidth=0.8, linestyle="--")
        axes[1, column].axhline(JTOL_MIN_UIPP, color="black", linewidth=0.8, linestyle="--",
                                label=f"limit, {JTOL_MIN_UIPP:g} UIpp")
        axes[0, column].set_ylim(0, 64)
        axes[1, column].set_yscale("log")
        axes[1, column].set_xlabel(name)
        for row in range(2):
            axes[row, column].grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("settled fill (bits)")
    axes[1, 0].set_ylabel("jtol at 10 kHz (UIpp)")
    axes[0, 0].legend(fontsize=8, title="usable fill dashed", title_fontsize=7)
    axes[1, 0].legend(fontsize=8)
    figure.suptitle("Spread-spectrum sweeps, model on the schematic blocks runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="blocks bench folder holding CORNER/model.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "sweeps.png")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    for corner in CORNERS:
        load_corner(args.runs / corner)
    jobs = [(corner, args.runs / corner, "rate", rate) for corner in CORNERS for rate in RATES_HZ]
    jobs += [(corner, args.runs / corner, "offset", offset) for corner in CORNERS for offset in OFFSETS_PPM]
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        points = list(pool.map(sweep_point, jobs))

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sweeps.json").write_text(json.dumps(points, indent=1))
    tables = {sweep: rst_table([point for point in points if point["sweep"] == sweep])
              for sweep in ("rate", "offset")}
    (args.out / "tables.rst").write_text(tables["rate"] + "\n\n" + tables["offset"] + "\n")
    plot(points, args.plot)

    print(tables["rate"], tables["offset"], sep="\n\n")
    least_margin, least_jtol = worst(points)
    print(f"least FIFO margin {least_margin['margin']:.0f} bits ({least_margin['corner']}, {label(least_margin)})")
    print(f"least jtol {least_jtol['jtol_uipp']:.0f} UIpp ({least_jtol['corner']}, {label(least_jtol)})")
    missed = [point for point in points if point["failures"]]
    print(f"{len(missed)} of {len(points)} points fail")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        print(f"sweeps failed: {failure}", file=sys.stderr)
        sys.exit(1)
