#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PERIODS = 3  # carrier periods shown, the last of the record

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def plot(record, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stop = record.time[-1]
    window = record.clip(stop - PERIODS / measure.F0, stop)
    time_ns = 1e9 * (window.time - window.time[0])

    figure, (drain_axes, output_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    drain_axes.plot(time_ns, window["drainp"], color="tab:blue", linewidth=1.0, label="DRAINP")
    drain_axes.plot(time_ns, window["drainn"], color="tab:red", linewidth=1.0, label="DRAINN")
    output_axes.plot(time_ns, window["out"], color="tab:green", linewidth=1.0, label="output at the 50 ohm load")
    output_axes.plot(time_ns, window["carrier"], color="grey", linewidth=0.8, linestyle="--",
                     label="carrier source, differential")

    drain_axes.set_ylabel("drain against\ndie ground (V)")
    output_axes.set_ylabel("voltage (V)")
    output_axes.set_xlabel(f"time over the record's last {PERIODS} carrier periods (ns)")
    output_axes.set_xlim(0, time_ns[-1])
    for axes in (drain_axes, output_axes):
        low, high = axes.get_ylim()
        axes.set_ylim(low, high + 0.3 * (high - low))
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper center", ncol=2)
    drain_axes.set_title(f"Drains and output at code 127\n{textwrap.fill(run, 90)}", fontsize=8)
    figure.text(0.995, 0.005, "scripts/plots/pa_waveforms.py", ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of the drain and output waveforms from the pa bench's record.")
    parser.add_argument("record", help="pa_code127.txt from a pa run")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "pa_waveforms.png"))
    args = parser.parse_args(argv)

    try:
        record = measure.read(Path(args.record), ("out", "carrier", "drainp", "drainn"))
        if record.time[-1] - record.time[0] < PERIODS / measure.F0:
            raise measure.MeasureError(f"{args.record}: shorter than {PERIODS} carrier periods")
        plot(record, args.run, args.out)
    except measure.MeasureError as error:
        print(f"pa_waveforms: {error}", file=sys.stderr)
        return 1
    print(f"pa_waveforms: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
