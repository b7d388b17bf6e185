#!/usr/bin/env python3
import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

LOAD = 50.0  # ohm


class PlotError(Exception):
    pass


def model_curve(path):
    """Output power, drain efficiency and efficiency from both supplies at every code of a model table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: unreadable ({error})")
    keys, rows, in_rows = {}, [], False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not in_rows:
            in_rows = fields[0] == "code"
            if not in_rows and len(fields) == 2:
                keys[fields[0]] = fields[1]
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric")
        if len(fields) != 5:
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not 5")
    if not rows:
        raise PlotError(f"{path}: no rows")
    try:
        vdd, vddpa = float(keys["vdd_v"]), float(keys["vddpa_v"])
    except (KeyError, ValueError):
        raise PlotError(f"{path}: no vdd_v or vddpa_v")

    table = np.array(rows)
    table = table[table[:, 1] > 0]
    pout = table[:, 1] ** 2 / (2 * LOAD)
    drain = vddpa * table[:, 3] * 1e-3
    total = drain + vdd * table[:, 4] * 1e-3
    if np.any(drain <= 0):
        raise PlotError(f"{path}: a code with no drain current")
    return {"code": table[:, 0], "pout_dbm": measure.dbm(pout), "drain_eff_pct": 100 * pout / drain,
            "total_eff_pct": 100 * pout / total, "corner": keys.get("corner", "not stated")}


def transistor_points(directory):
    """The same figures from the pa bench's records at codes 16 and 127."""
    points = []
    for code in (16, 127):
        try:
            figures = measure.pa_code(Path(directory) / f"pa_code{code}.txt", measure.PA_PERIODS, measure.F0, LOAD)
        except measure.MeasureError as error:
            raise PlotError(str(error))
        pout = figures["pout_w"]
        points.append((code, measure.dbm(pout), 100 * pout / figures["vddpa_w"],
                       100 * pout / (figures["vddpa_w"] + figures["vdd_w"])))
    return np.array(points)


def plot(curve, points, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(curve["pout_dbm"], curve["drain_eff_pct"], color="tab:blue", linewidth=1.2, label="drain, model")
    axes.plot(curve["pout_dbm"], curve["total_eff_pct"], color="tab:orange", linewidth=1.2,
              label="both supplies, model")
    axes.plot(points[:, 1], points[:, 2], "^", color="tab:blue", markersize=7, label="drain, transistors")
    axes.plot(points[:, 1], points[:, 3], "s", color="tab:orange", markersize=6, label="both supplies, transistors")
    for code, pout, drain, _ in points:
        axes.annotate(f"code {int(code)}", (pout, drain), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axes.set_xlabel("output power into 50 ohm (dBm)")
    axes.set_ylabel("efficiency (%)")
    axes.set_xlim(-10, max(curve["pout_dbm"].max(), points[:, 1].max()) + 1)
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Efficiency against output power, corner {curve['corner']}\n{textwrap.fill(run, 90)}", fontsize=8)
    figure.text(0.995, 0.005, "scripts/plots/efficiency.py", ha="right", va="bottom", fontsize=5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Efficiency against output power, model table and pa records.")
    parser.add_argument("table", help="model table (coira_pa.table)")
    parser.add_argument("pa", help="folder of the pa bench's records at the same corner")
    parser.add_argument("--run", required=True, help="the runs named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "efficiency.png"))
    args = parser.parse_args(argv)
    try:
        curve = model_curve(args.table)
        points = transistor_points(args.pa)
        plot(curve, points, args.run, args.out)
    except PlotError as error:
        print(f"efficiency: {error}", file=sys.stderr)
        return 1
    for code, pout, drain, total in points:
        print(f"efficiency: code {int(code)} on transistors, {pout:.2f} dBm, drain {drain:.1f} %, both supplies {total:.1f} %")
    print(f"efficiency: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
