import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import farend, lane  # noqa: E402
from benches.measure import eye  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="lane run folder holding lane.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    record = lane.read_lane(args.run / "lane.txt")
    times, difference = record["time"], record["difference"]
    bits = lane.sent_bits()
    ui, launch = farend.timing_in_deck((args.run / "deck.sp").read_text())
    _, edges = farend.spice_lines(bits, start=launch, ui=ui)
    opening = eye(times, difference, edges, bits, ui)

    # two unit intervals per trace, centred on the best phase
    start = edges[0] + opening["delay"] + (opening["phase"] - 1.0) * ui
    first = int(np.ceil((times[0] + 8 * ui - start) / ui))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for k in range(first, bits.size):
        left = start + k * ui
        if left + 2 * ui > times[-1]:
            break
        window = (times >= left) & (times <= left + 2 * ui)
        axes.plot((times[window] - left) / ui, difference[window] * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"{args.title}  height {opening['height'] * 1e3:.0f} mV, "
                   f"width {opening['width']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)

    # a 64-colour palette keeps the committed plot small
    Image.open(args.output).convert("RGB").quantize(64).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
