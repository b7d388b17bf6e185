#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COLUMNS = ("out", "iload", "carrier", "drainp", "drainn", "vcas", "vddpa_v", "ivddpa", "vdd_v", "ivdd", "vdd_die",
           "swdrain_p0", "swdrain_n0")
# Cascode drain and its switch drain, cell by cell
CASCODES = (("drainp", "swdrain_p0"), ("drainn", "swdrain_n0"), ("drainp", "swdrain_p31"), ("drainp", "swdrain_p32"))


def vswr_record(record, periods=measure.PA_PERIODS, f0=measure.F0):
    """Figures of one mismatched-load record. An unsettled run or a subharmonic
    is reported, not refused, because finding them is what the record is for."""
    earlier, last = measure.windows(record, periods, f0)
    out = [measure.fourier(window, window["out"], f0) for window in (earlier, last)]
    current = measure.fourier(last, last["iload"], f0)
    vcas = [measure.mean(window, window["vcas"]) for window in (earlier, last)]
    settled = (abs(measure.decibels(abs(out[1]) / abs(out[0]))) <= 0.05
               and abs(100 * (vcas[1] - vcas[0]) / vcas[1]) <= 0.1)

    tail = measure.require_whole_periods(record, measure.SUBHARMONIC_PERIODS, f0)
    subharmonic = max(measure.subharmonic_dbc(tail, tail["out"], f0),
                      measure.subharmonic_dbc(tail, tail["drainp"] - tail["drainn"], f0))

    pout_w = np.real(out[1] * np.conj(current)) / 2
    if pout_w <= 0:
        raise measure.MeasureError(f"{record.path}: no power into the load")
    vddpa_w = measure.mean(last, last["vddpa_v"] * last["ivddpa"])
    vdd_w = measure.mean(last, last["vdd_v"] * last["ivdd"])
    cascodes = [pair for pair in CASCODES if pair[1] in record.columns]
    drains = np.maximum(record["drainp"], record["drainn"])
    return {
        "pout_dbm": measure.dbm(pout_w),
        "drain_eff_pct": 100 * pout_w / vddpa_w,
        "total_eff_pct": 100 * pout_w / (vddpa_w + vdd_w),
        "settled": float(settled),
        "subharmonic_dbc": subharmonic,
        "drain_max_v": drains.max(),
        "cascode_gate_drain_max_v": (drains - record["vcas"]).max(),
        "cascode_drain_source_max_v": max((record[drain] - record[switch]).max() for drain, switch in cascodes),
        "switch_drain_max_v": max(record[name].max() for name in record.columns if name.startswith("swdrain")),
        "vdd_die_max_v": record["vdd_die"].max(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the pa at code 127 into a mismatched load.")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.directory:
            raise measure.MeasureError("no input directory: give DIR or set SIGNOFF_DIR")
        with np.errstate(all="ignore"):
            figures = vswr_record(measure.read(Path(args.directory) / "vswr.txt", COLUMNS))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise measure.MeasureError(f"{args.directory}: {name} is not finite")
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
