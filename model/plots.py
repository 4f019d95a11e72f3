import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

CURVE_HZ = np.geomspace(1e3, 1e8, 11)


def margin_scan(kept, output, title):
    phases = np.asarray(kept["phases"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(phases, np.asarray(kept["clean"]) * 1e3, label="PRBS7, no noise")
    axes.plot(phases, np.asarray(kept["margins"]) * 1e3, label="1e-12 estimate")
    for slot in range(5):
        axes.axvline((slot + 0.5) / 5, color="grey", linewidth=0.5)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("sampling phase after the crossing (UI)")
    axes.set_ylabel("sampling margin (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def tolerance_curve(kept, output, title):
    model = loop.Loop(np.asarray(kept["table"]), kept["band"], kept["code"], kept["tau"], span=tuple(kept["span"]))
    values = [loop.tolerance(model, frequency, high=1e5, points=44) for frequency in CURVE_HZ]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(CURVE_HZ, values, marker="o", markersize=3, label="model")
    axes.loglog([10e3], [4], marker="x", color="red", linestyle="none", label="specification, 4 UIpp")
    axes.set_xlabel("jitter frequency (Hz)")
    axes.set_ylabel("tolerance (UIpp)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return dict(zip(CURVE_HZ, values))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="blocks run folder holding model.json")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    kept = json.loads((args.run / "model.json").read_text())
    if kept["span"] is None:
        raise SystemExit("the 1e-12 eye is closed at every phase; no tolerance curve")
    margin_scan(kept, ROOT / "doc" / "margin_scan.png", f"Sampling margin, {args.corner}, model, extracted ring")
    curve = tolerance_curve(kept, ROOT / "doc" / "jitter_tolerance.png",
                            f"Jitter tolerance, spread and +300 ppm, {args.corner}, model, extracted ring")
    for frequency, value in curve.items():
        print(f"jtol_{frequency:.3g}_hz_uipp = {value:.4g}")


if __name__ == "__main__":
    main()
