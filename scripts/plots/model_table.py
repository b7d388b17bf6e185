#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("evm", ROOT / "benches" / "evm.py")
evm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(evm)


def read_points(path):
    # Rows of code, amplitude and phase, with an optional header and comments.
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise evm.EvmError(f"{path}: unreadable ({error})")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "code":
            continue
        if len(fields) != 3:
            raise evm.EvmError(f"{path}: line {number} has {len(fields)} fields, not 3")
        try:
            code, amplitude, phase = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise evm.EvmError(f"{path}: line {number} is not numeric")
        if not 0 <= code < evm.CODES or not np.isfinite([amplitude, phase]).all():
            raise evm.EvmError(f"{path}: line {number} is out of range")
        rows.append((code, amplitude, phase))
    if not rows:
        raise evm.EvmError(f"{path}: no points")
    return np.array(rows)


def plot(table, points, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(evm.CODES)
    figure, (amplitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    amplitude_axes.plot(codes, table.amplitude_v, color="tab:blue", linewidth=1.2, label="model table")
    amplitude_axes.plot(codes, table.full_scale_v * codes / (evm.CODES - 1), color="grey", linestyle="--",
                        linewidth=0.8, label="straight line to full scale")
    phase_axes.plot(codes, table.phase_deg, color="tab:orange", linewidth=1.2, label="model table")
    if points is not None:
        amplitude_axes.plot(points[:, 0], points[:, 1], "k^", markersize=6, label="transistors")
        phase_axes.plot(points[:, 0], points[:, 2], "k^", markersize=6, label="transistors")

    amplitude_axes.set_ylabel("amplitude at the load,\npeak (V)")
    phase_axes.set_ylabel("phase against\nthe carrier (deg)")
    phase_axes.set_xlabel("amplitude code")
    phase_axes.set_xlim(-2, evm.CODES + 1)
    for axes in (amplitude_axes, phase_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    corner = table.keys.get("corner", "not stated")
    amplitude_axes.set_title(f"Output against code, model table of corner {corner}\n{textwrap.fill(run, 90)}", fontsize=8)
    figure.text(0.995, 0.005, "scripts/plots/model_table.py", ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of output amplitude and phase against code from a model table.")
    parser.add_argument("table", help="model table (coira_pa.table)")
    parser.add_argument("--points", help="transistor points, rows of code, amplitude_v and phase_deg")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_table.png"))
    args = parser.parse_args(argv)

    try:
        table = evm.read_table(args.table)
        points = read_points(args.points) if args.points else None
        plot(table, points, args.run, args.out)
    except evm.EvmError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    print(f"model_table: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
