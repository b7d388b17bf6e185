#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CODES = 128
LOAD = 50.0  # ohm


class BenchError(Exception):
    pass


# FIGURES

def code_steps(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.shape != (CODES,) or not np.all(np.isfinite(amplitude)):
        raise BenchError(f"need {CODES} finite amplitudes")
    lsb = (amplitude[-1] - amplitude[0]) / (CODES - 1)
    if lsb <= 0:
        raise BenchError("full scale is not above code 0")
    return np.diff(amplitude) / lsb, lsb


def nonmonotonic_codes(amplitude):
    """Codes whose amplitude is not above the previous code's."""
    steps, _ = code_steps(amplitude)
    return int(np.sum(steps <= 0))


def smallest_step_lsb(amplitude):
    steps, _ = code_steps(amplitude)
    return float(steps.min())


def inl_lsb(amplitude):
    """Largest distance from the line through codes 0 and 127, in LSB."""
    amplitude = np.asarray(amplitude, dtype=float)
    _, lsb = code_steps(amplitude)
    line = amplitude[0] + lsb * np.arange(CODES)
    return float(np.max(np.abs(amplitude - line)) / lsb)


def pout_dbm(amplitude_v, load=LOAD):
    return 10 * np.log10(amplitude_v**2 / (2 * load) / 1e-3)


def wrap_degrees(angle):
    return 180 - (180 - angle) % 360


# MODEL RUN

def table_supplies(table):
    supplies = {}
    for line in Path(table).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("vdd_v", "vddpa_v"):
            supplies[fields[0]] = float(fields[1])
    if len(supplies) != 2:
        raise BenchError(f"{table}: no vdd_v or vddpa_v")
    return supplies


def parse_codes(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"unparsed line: {line}")
        try:
            rows[int(fields[1])] = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"unparsed line: {line}")
    if "done" not in text.splitlines():
        raise BenchError("the model bench did not finish")
    if sorted(rows) != list(range(CODES)):
        raise BenchError(f"{len(rows)} of {CODES} codes printed")
    return np.array([rows[code] for code in range(CODES)])


def run_model(table, folder, words=None):
    """Every code's output from the model, with the phase table loaded from words and PT_EN high if given."""
    name = "phase_codes" if words else "model_codes"
    executable = folder / f"{name}.vvp"
    sources = [str(ROOT / "model" / "coira_pa.sv"), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")),
               str(ROOT / "benches" / "model_codes_tb.sv")]
    loaded = [f"-Pmodel_codes_tb.WORDS=\"{words}\""] if words else []
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "model_codes_tb", f"-Pmodel_codes_tb.TABLE=\"{table}\"",
                                  *loaded, "-o", str(executable), *sources], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return parse_codes(run.stdout)


def model_table(table, folder):
    """The given table, or one that the block runs make in the folder at the run's corner and seed."""
    if table:
        return Path(table)
    characterise = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), "--out", str(folder)])
    if characterise.returncode != 0:
        raise BenchError("characterisation failed")
    return folder / "coira_pa.table"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model over every code.")
    parser.add_argument("--table", help="a model table; without it, the block runs make one at the corner")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    if not args.out:
        print("model_bench: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        table = model_table(args.table, folder)
        rows = run_model(table.resolve(), folder)
        supplies = table_supplies(table)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    amplitude, phase = rows[:, 0], rows[:, 1]
    print(f"nonmonotonic_codes = {nonmonotonic_codes(amplitude)}")
    print(f"min_step_lsb = {smallest_step_lsb(amplitude):.4f}")
    print(f"inl_lsb = {inl_lsb(amplitude):.3f}")
    print(f"pout_dbm = {pout_dbm(amplitude[-1]):.3f}")
    print(f"step_db = {20 * np.log10(amplitude[-1] / amplitude[16]):.3f}")
    print(f"phase_shift_deg = {abs(wrap_degrees(phase[127] - phase[16])):.3f}")
    load_w = amplitude[-1] ** 2 / (2 * LOAD)
    print(f"drain_eff_pct = {100 * load_w / (rows[-1, 2] * 1e-3 * supplies['vddpa_v']):.2f}")
    print(f"supply_mw = {rows[-1, 2] * supplies['vddpa_v'] + rows[-1, 3] * supplies['vdd_v']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
