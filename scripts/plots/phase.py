#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import phase  # noqa: E402


def read_run(folder):
    """Each code's phase against code 127's, from a phase bench's run folder at one corner."""
    folder = Path(folder)
    raw = np.array(phase.table_rows(folder / "coira_pa.table"))[:, 1]
    table_on = model_bench.parse_codes((folder / "phase_codes.log").read_text())[:, 1]
    points = {}
    for code in phase.TRANSISTOR_CODES:
        record = next((folder / name / f"code_{code:03d}" / "agree.txt" for name in ("second", "first")
                       if (folder / name / f"code_{code:03d}" / "agree.txt").exists()), None)
        if record is not None:
            points[code] = agree.read_code(record)[1]
    if points and 127 not in points:
        raise phase.PhaseError(f"{folder}: transistor points without code 127")
    relative = {code: measure.wrap_degrees(value - points[127]) for code, value in points.items()}
    return {
        "off": np.array([measure.wrap_degrees(value - raw[127]) for value in raw]),
        "on": np.array([measure.wrap_degrees(value - table_on[127]) for value in table_on]),
        "points": relative,
    }


def plot(runs, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(128)
    figure, axes = plt.subplots(1, 1, figsize=(6.4, 4.0), dpi=100)
    colours = {"tt": "tab:blue", "ff_hot": "tab:red"}
    for corner, run in runs.items():
        colour = colours.get(corner, "black")
        axes.plot(codes[1:], run["off"][1:], color=colour, linestyle="--", linewidth=1.0,
                  label=f"{corner}, PT_EN low, model")
        axes.plot(codes[1:], run["on"][1:], color=colour, linewidth=1.4, label=f"{corner}, PT_EN high, model bent through the transistor points")
        if run["points"]:
            marked = sorted(run["points"])
            axes.plot(marked, [run["points"][code] for code in marked], "^", color=colour, markersize=7,
                      label=f"{corner}, PT_EN high, transistors")
    axes.axhspan(-2, 2, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("amplitude code")
    axes.set_ylabel("phase against code 127's (deg)")
    axes.set_xlim(0, 128)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase against code with the phase table off and on.")
    parser.add_argument("--run", action="append", nargs=2, metavar=("CORNER", "FOLDER"), required=True,
                        help="a phase bench's run folder at a corner")
    parser.add_argument("--caption", required=True, help="the runs that made the figure")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        runs = {corner: read_run(folder) for corner, folder in args.run}
    except (phase.PhaseError, model_bench.BenchError, measure.MeasureError, agree.AgreeError, OSError) as error:
        print(f"phase plot: {error}", file=sys.stderr)
        return 1
    plot(runs, args.out, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
