#!/usr/bin/env python3
import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["ideal_i", "ideal_q", "predistorted_i", "predistorted_q", "uncorrected_i", "uncorrected_q"]


class ConstellationError(Exception):
    pass


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConstellationError(f"{path}: unreadable ({error})")
    if not lines or lines[0].split() != COLUMNS:
        raise ConstellationError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ConstellationError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ConstellationError(f"{path}: line {number} is not numeric")
    if not rows:
        raise ConstellationError(f"{path}: no symbols")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ConstellationError(f"{path}: non-finite value")
    return {name: table[:, 2 * index] + 1j * table[:, 2 * index + 1]
            for index, name in enumerate(("ideal", "predistorted", "uncorrected"))}


def plot(points, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes_pair = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    ideal = points["ideal"]
    for axes, (name, label) in zip(axes_pair, (("uncorrected", "without predistortion"),
                                               ("predistorted", "with predistortion"))):
        received = points[name]
        # The points carry the bench's fitted gain, so this is the bench's EVM.
        evm_pct = 100 * np.sqrt(np.sum(np.abs(received - ideal) ** 2) / np.sum(np.abs(ideal) ** 2))
        axes.plot(ideal.real, ideal.imag, "o", markerfacecolor="none", markeredgecolor="grey", markersize=7)
        axes.plot(received.real, received.imag, ".", color="tab:blue", markersize=1.5)
        axes.set_title(f"{label}, EVM {evm_pct:.2f}%", fontsize=8)
        axes.set_aspect("equal")
        axes.set_xlim(-9, 9)
        axes.set_ylim(-9, 9)
        axes.set_xticks(range(-7, 8, 2))
        axes.set_yticks(range(-7, 8, 2))
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle(f"64-QAM at 1 MSym/s through the model, {ideal.size} symbols\n{textwrap.fill(run, 90)}", fontsize=8)
    figure.text(0.995, 0.005, "scripts/plots/constellation.py", ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of the EVM bench's constellations.")
    parser.add_argument("points", help="evm_constellation.txt from an evm run")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "constellation.png"))
    args = parser.parse_args(argv)

    try:
        plot(read(args.points), args.run, args.out)
    except ConstellationError as error:
        print(f"constellation: {error}", file=sys.stderr)
        return 1
    print(f"constellation: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
