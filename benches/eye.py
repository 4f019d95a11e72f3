import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import JITTER_UI, OFFSET_V, UI, front_end_figures  # noqa: E402
from benches.spice import BenchError, cells, corner  # noqa: E402
from model import eye  # noqa: E402

# the picker samples 0.4 to 0.6 UI after the data crossing, as the crossing
# falls anywhere between two of the five samples of a unit interval
PICKED_UI = (0.4, 0.6)


def eye_figures(found):
    """The model's statistical eye on the front end's pulse, noise and sampler window alone."""
    stat = eye.statistical_eye(found["pulse"], found["step"], UI, OFFSET_V, found["noise"], JITTER_UI,
                               aperture=found["window"])
    fine = eye.fine_phase_margins(stat["phases"], stat["margins"])
    span = eye.open_span(stat["phases"], stat["margins"])

    figures = {"pulse_peak_mv": stat["peak"] * 1e3, "common_mode_v": found["common_mode"],
               "noise_mv": found["noise"] * 1e3, "window_ps": found["window"] * 1e12}
    for slot, value in enumerate(fine):
        figures[f"margin_phase{slot}_mv"] = value * 1e3
    figures["margin_fine_mv"] = max(fine) * 1e3
    picked = (stat["phases"] >= PICKED_UI[0] - 1e-9) & (stat["phases"] <= PICKED_UI[1] + 1e-9)
    figures["margin_picked_mv"] = stat["margins"][picked].min() * 1e3
    figures["margin_best_mv"] = stat["margins"].max() * 1e3
    figures["eye_open_ui"] = 0.0 if span is None else span[1] - span[0]
    return figures


def main():
    where = corner()
    found = front_end_figures(where, cells(where, []), where["dir"])
    for name, value in eye_figures(found).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"eye bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
