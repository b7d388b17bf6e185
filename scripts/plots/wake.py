#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SHOWN_SETTLE_TIMES = 3  # time axis, in settle times

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def plot(record, figures, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = 1e6 * record.time
    final = figures["vcas_final_v"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time_us, record["en"], color="grey", linewidth=0.8, label="EN")
    axes.plot(time_us, record["vcas"], color="tab:blue", linewidth=1.2, label="VCAS")
    axes.axhspan(0.99 * final, 1.01 * final, color="tab:green", alpha=0.2, label="within 1% of final")
    axes.axvline(figures["settle_us"], color="tab:green", linewidth=0.8, linestyle="--")
    axes.annotate(f"settled {figures['settle_us']:.3f} us after EN", (figures["settle_us"], 0.5 * final),
                  xytext=(6, 0), textcoords="offset points", fontsize=7)
    axes.set_xlabel("time from EN (us)")
    axes.set_ylabel("voltage against die ground (V)")
    axes.set_xlim(0, min(time_us[-1], SHOWN_SETTLE_TIMES * figures["settle_us"]))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Wake of the cascode bias, VCAS loaded by the whole array\n{textwrap.fill(run, 90)}", fontsize=8)
    figure.text(0.995, 0.005, "scripts/plots/wake.py", ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of VCAS waking, from the wake bench's record.")
    parser.add_argument("folder", help="the wake run's folder, holding wake.txt")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wake.png"))
    args = parser.parse_args(argv)

    try:
        folder = Path(args.folder)
        figures = measure.measure_wake(folder)
        record = measure.read(folder / "wake.txt", ("en", "vcas"))
        plot(record, figures, args.run, args.out)
    except measure.MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"wake: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
