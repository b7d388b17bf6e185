#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9  # carrier, Hz
LOAD = 50.0  # ohm
PA_PERIODS = 8
SUBHARMONIC_PERIODS = 32
SUBHARMONIC_LIMIT_DBC = -40.0
PA_COLUMNS = ("out", "carrier", "drainp", "drainn", "vcas", "ivddpa", "ivdd", "vddpa_v", "vdd_v", "vdd_die")


class MeasureError(Exception):
    pass


# READER

class Record:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    def clip(self, start, stop):
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        columns = {name: np.interp(time, self.time, values) for name, values in self.columns.items()}
        return Record(self.path, time, columns)


def read(path, names):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in rows[0][1]]
    for name in ("time", *names):
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}'")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric field")
    table = np.array(table)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: non-finite value")

    time = table[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # A repeated time point would give a zero-length segment, so only the last of them is kept.
    keep = np.append(np.diff(time) > 0, True)
    columns = {name: table[keep, index] for index, name in enumerate(header)}
    return Record(path, time[keep], columns)


def windows(record, periods, f0):
    length = periods / f0
    stop = record.time[-1]
    if record.time[0] > stop - 2 * length:
        span = (stop - record.time[0]) * 1e9
        raise MeasureError(f"{record.path}: record spans {span:.3f} ns, shorter than two windows of {periods} periods")
    return record.clip(stop - 2 * length, stop - length), record.clip(stop - length, stop)


# FOURIER

def mean(window, values):
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(window.time)) / (window.time[-1] - window.time[0])


def fourier(window, values, frequency):
    # The integral of v(t) exp(-jwt) is taken exactly for v linear between samples. A trapezoidal
    # sum would be wrong on the long steps ngspice takes across the flat parts of a square wave.
    time = window.time
    omega = 2 * np.pi * frequency
    phasor = np.exp(-1j * omega * time)
    slope = np.diff(values) / np.diff(time)
    integral = 1j / omega * (values[-1] * phasor[-1] - values[0] * phasor[0]) + np.sum(slope * np.diff(phasor)) / omega**2
    return 2 * integral / (time[-1] - time[0])


def decibels(ratio):
    return 20 * np.log10(ratio)


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def wrap_degrees(angle):
    return 180 - (180 - angle) % 360


# SETTLING TEST

def require_settled(path, moves):
    if all(abs(move) <= limit for _, move, limit, _ in moves):
        return
    figures = ", ".join(f"{label} moves {move:.4g} {unit} (limit {limit:.4g})" for label, move, limit, unit in moves)
    raise MeasureError(f"{path}: not settled, {figures}")


def require_whole_periods(record, periods, f0):
    length = periods / f0
    stop = record.time[-1]
    if record.time[0] > stop - length:
        span = (stop - record.time[0]) * 1e9
        raise MeasureError(f"{record.path}: record spans {span:.3f} ns, shorter than {periods} periods")
    return record.clip(stop - length, stop)


def crossing(time, values, index):
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# PA

def pa_code(path, periods, f0, load):
    return pa_record(read(path, PA_COLUMNS), periods, f0, load)


def subharmonic_dbc(window, values, f0):
    """Largest component at k f0/8 (k = 1 to 15, not 8) against the fundamental."""
    fundamental = abs(fourier(window, values, f0))
    if not fundamental > 0:
        raise MeasureError(f"{window.path}: no fundamental to hold a subharmonic against")
    largest = max(abs(fourier(window, values, k * f0 / 8)) for k in range(1, 16) if k != 8)
    return decibels(max(largest, 1e-15 * fundamental) / fundamental)


def pa_record(record, periods, f0, load):
    path = record.path
    earlier, last = windows(record, periods, f0)

    out = [fourier(window, window["out"], f0) for window in (earlier, last)]
    vcas = [mean(window, window["vcas"]) for window in (earlier, last)]
    drift = (vcas[1] - vcas[0]) / vcas[1]
    require_settled(path, [
        ("out fundamental", decibels(abs(out[1]) / abs(out[0])), 0.05, "dB"),
        ("vcas mean", 100 * drift, 0.1, "%"),
    ])

    # A divide-by-two or a limit cycle of the driver can hold the fundamental
    # steady over both windows, so the last 32 periods are searched at every
    # multiple of f0/8 on the load and across the drains.
    tail = require_whole_periods(record, SUBHARMONIC_PERIODS, f0)
    subharmonic = max(subharmonic_dbc(tail, tail["out"], f0),
                      subharmonic_dbc(tail, tail["drainp"] - tail["drainn"], f0))
    if subharmonic > SUBHARMONIC_LIMIT_DBC:
        raise MeasureError(f"{path}: subharmonic at {subharmonic:.1f} dBc (limit {SUBHARMONIC_LIMIT_DBC:.0f} dBc)")

    switches = [name for name in record.columns if name.startswith("swdrain")]
    if not switches:
        raise MeasureError(f"{path}: no swdrain column")
    drain_common = (last["drainp"] + last["drainn"]) / 2
    harmonics = [abs(fourier(last, last["out"], order * f0)) for order in (2, 3)]
    return {
        "pout_w": abs(out[1]) ** 2 / (2 * load),
        "h2_dbc": decibels(harmonics[0] / abs(out[1])),
        "h3_dbc": decibels(harmonics[1] / abs(out[1])),
        "phase_deg": np.degrees(np.angle(out[1] / fourier(last, last["carrier"], f0))),
        "vddpa_w": mean(last, last["vddpa_v"] * last["ivddpa"]),
        "vdd_w": mean(last, last["vdd_v"] * last["ivdd"]),
        "drain_min_v": min(last["drainp"].min(), last["drainn"].min()),
        "even_2f0_v": abs(fourier(last, drain_common, 2 * f0)),
        "vcas_ripple_pct": 100 * np.ptp(last["vcas"]) / vcas[1],
        "vcas_drift_pct": 100 * abs(drift),
        "vdd_ripple_mv": 1e3 * np.ptp(last["vdd_die"]),
        "subharmonic_dbc": subharmonic,
        # Stress over the whole record: carrier start and code steps ring
        # harder than the settled windows.
        "switch_drain_max_v": max(record[name].max() for name in switches),
        "drain_max_v": max(record["drainp"].max(), record["drainn"].max()),
        "vdd_die_max_v": record["vdd_die"].max(),
    }


def measure_pa(directory, periods=PA_PERIODS, f0=F0, load=LOAD):
    full = pa_code(directory / "pa_code127.txt", periods, f0, load)
    step = pa_code(directory / "pa_code16.txt", periods, f0, load)
    return {
        "pout_dbm": dbm(full["pout_w"]),
        "drain_eff_pct": 100 * full["pout_w"] / full["vddpa_w"],
        "total_eff_pct": 100 * full["pout_w"] / (full["vddpa_w"] + full["vdd_w"]),
        "phase_shift_deg": abs(wrap_degrees(step["phase_deg"] - full["phase_deg"])),
        "supply_mw": 1e3 * (full["vddpa_w"] + full["vdd_w"]),
        "vddpa_mw": 1e3 * full["vddpa_w"],
        "vdd_mw": 1e3 * full["vdd_w"],
        "step_db": dbm(full["pout_w"]) - dbm(step["pout_w"]),
        "drain_min_v": full["drain_min_v"],
        "even_2f0_v": full["even_2f0_v"],
        "vcas_ripple_pct": max(full["vcas_ripple_pct"], step["vcas_ripple_pct"]),
        "vcas_drift_pct": max(full["vcas_drift_pct"], step["vcas_drift_pct"]),
        "vdd_ripple_mv": max(full["vdd_ripple_mv"], step["vdd_ripple_mv"]),
        "switch_drain_max_v": max(full["switch_drain_max_v"], step["switch_drain_max_v"]),
        "drain_max_v": max(full["drain_max_v"], step["drain_max_v"]),
        "vdd_die_max_v": max(full["vdd_die_max_v"], step["vdd_die_max_v"]),
        "subharmonic_dbc": max(full["subharmonic_dbc"], step["subharmonic_dbc"]),
        "h2_dbc": full["h2_dbc"],
        "h3_dbc": full["h3_dbc"],
    }


# WAKE

def measure_wake(directory):
    path = directory / "wake.txt"
    record = read(path, ("en", "vcas"))
    time, en, vcas = record.time, record["en"], record["vcas"]
    span = time[-1] - time[0]

    tail = record.clip(time[-1] - 0.05 * span, time[-1])
    final = mean(tail, tail["vcas"])
    check = record.clip(time[-1] - 0.1 * span, time[-1])
    require_settled(path, [("vcas over the last 10 %", 100 * np.max(np.abs(check["vcas"] / final - 1)), 0.1, "%")])

    # EN must start low, so its first sample is never taken as the edge.
    high = np.nonzero(en >= en[-1] / 2)[0]
    if en[-1] <= 0 or high[0] == 0:
        raise MeasureError(f"{path}: en does not rise")
    t_en = crossing(time, en - en[-1] / 2, high[0] - 1)

    error = np.abs(vcas - final) - 0.01 * abs(final)
    outside = np.nonzero(error > 0)[0]
    settle = crossing(time, error, outside[-1]) - t_en if outside.size else 0.0
    return {"settle_us": 1e6 * max(settle, 0.0), "vcas_final_v": final}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from settled ngspice transients written by wrdata.")
    parser.add_argument("kind", choices=("pa", "wake"))
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    # A sweep of the bench's f0 (signoff sim --at f0=...) reaches the post as SIGNOFF_F0.
    parser.add_argument("--f0", type=float, default=float(os.environ.get("SIGNOFF_F0", F0)), help="carrier frequency in Hz")
    parser.add_argument("--load", type=float, default=LOAD, help="load resistance in ohm")
    parser.add_argument("--periods", type=int, help=f"carrier periods per window (pa {PA_PERIODS})")
    args = parser.parse_args(argv)

    try:
        if not args.directory:
            raise MeasureError("no input directory: give DIR or set SIGNOFF_DIR")
        if args.periods is not None and args.periods < 1:
            raise MeasureError("--periods must be at least 1")
        directory = Path(args.directory)
        with np.errstate(all="ignore"):
            if args.kind == "pa":
                figures = measure_pa(directory, args.periods or PA_PERIODS, args.f0, args.load)
            else:
                figures = measure_wake(directory)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{directory}: {name} is not finite")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
