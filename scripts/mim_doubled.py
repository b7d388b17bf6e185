#!/usr/bin/env python3
"""The array with its tuning MIM doubled and the network retuned to the same load, against the design as drawn.

Each design is a copy of the project under --out, drawn and extracted; the pa
bench and the model bench run on each at tt.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tune_network  # noqa: E402

LOAD = 140.0          # ohm, differential, as benches/network.spice is tuned
DRAIN_CAP = "0.85p"   # grounded capacitance per drain, as benches/network.spice is tuned
MIM_SIDE = 14.0       # um, the drawn tuning MIM
DESIGNS = ("as_drawn", "mim_doubled")
FIGURES = (("pout_dbm", "output at code 127 (dBm)"), ("drain_eff_pct", "drain efficiency at code 127 (%)"),
           ("phase_shift_deg", "phase shift, code 127 to 16 (deg)"), ("step_db", "step, code 127 over 16 (dB)"))


class VariantError(Exception):
    pass


def doubled_side():
    # Twice the capacitance of the drawn MIM, with the kit's growth of each side
    area = 2 * (MIM_SIDE + tune_network.MIM_GROWTH) ** 2
    return round(area ** 0.5 - tune_network.MIM_GROWTH, 2)


def make_copy(folder):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    if folder.exists():
        shutil.rmtree(folder)
    for name in files:
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


def replace_once(path, pattern, replacement):
    text = path.read_text()
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise VariantError(f"{path}: '{pattern}' found {count} times")
    path.write_text(new)


def double_mim(folder):
    side = doubled_side()
    replace_once(folder / "layout" / "coira_array.py", r"^TUNING_MIM = 14\.0", f"TUNING_MIM = {side}")
    replace_once(folder / "cells" / "coira_array.spice", r"^XCMIM DRAINP DRAINN (\S+) W=14 L=14",
                 rf"XCMIM DRAINP DRAINN \1 W={side} L={side}")
    mim = 2 * tune_network.mim_capacitance(MIM_SIDE, 1)
    tune = subprocess.run([sys.executable, "benches/tune_network.py", "--resistance", f"{LOAD}",
                           "--drain-cap", DRAIN_CAP, "--mim", f"{mim:.5e}", "--output", "benches/network.spice"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "tune.log").write_text(tune.stdout + tune.stderr)
    if tune.returncode != 0:
        raise VariantError(f"network tuning failed: {tune.stderr.strip()}")


def build(folder):
    subprocess.run(["make", "-s", "logic"], cwd=folder, check=True, capture_output=True)
    drawn = subprocess.run(["make", "-s", "layout"], cwd=folder, capture_output=True, text=True)
    if drawn.returncode != 0 or not (folder / "build" / "extracted" / "coira_array_merged.spice").exists():
        raise VariantError(f"{folder.name}: the array was not drawn and extracted: {drawn.stderr.strip()}")


def start_runs(folder):
    runs = []
    for bench in ("pa", "model"):
        log = open(folder / f"{bench}.log", "w")
        runs.append(subprocess.Popen(["signoff", "sim", "signoff/coira.toml", bench, "--corner", "tt", "--samples", "0",
                                      "-j", "1", "--out", f"build/{bench}"],
                                     cwd=folder, stdout=log, stderr=subprocess.STDOUT))
    return runs


def read_log(path, bench):
    """The figures of the bench's line for tt in a signoff sim log: 'BENCH tt: name=value, ...'."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VariantError(f"{path}: unreadable ({error})")
    for line in lines:
        match = re.match(rf"^{bench} tt: (.*)$", line)
        if not match:
            continue
        try:
            return {name.strip(): float(value) for name, value in
                    (pair.split("=", 1) for pair in match.group(1).split(","))}
        except ValueError:
            raise VariantError(f"{path}: the run gave no figures: {line}")
    raise VariantError(f"{path}: no line for {bench} at tt")


def figures_of(folder):
    result = {}
    for bench in ("pa", "model"):
        values = read_log(folder / f"{bench}.log", bench)
        for name, _ in FIGURES:
            if name not in values:
                raise VariantError(f"{folder.name}: no {bench}.{name}")
            result[bench, name] = values[name]
    return result


def write_table(results, path, run):
    lines = ["| figure | as drawn, transistors | as drawn, model | MIM doubled, transistors | MIM doubled, model |",
             "|---|---|---|---|---|"]
    for name, label in FIGURES:
        cells = [f"{results[design][bench, name]:.2f}" for design in DESIGNS for bench in ("pa", "model")]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    text = (f"Generated by scripts/mim_doubled.py ({run}). Transistors: the pa bench at tt on the extracted array. "
            f"Model: the model bench at tt, its characterisation run on the same netlist.\n\n" + "\n".join(lines) + "\n")
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The tuning MIM doubled, network retuned, against the drawn design.")
    parser.add_argument("--out", default="build/mim_doubled")
    parser.add_argument("--table", default="build/mim_doubled/table.md")
    parser.add_argument("--run", default="commit unknown", help="the run's name for the table")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        folders = {design: out / design for design in DESIGNS}
        for design, folder in folders.items():
            make_copy(folder)
            if design == "mim_doubled":
                double_mim(folder)
            build(folder)
        runs = [run for folder in folders.values() for run in start_runs(folder)]
        failed = [run for run in runs if run.wait() != 0]
        if failed:
            raise VariantError(f"{len(failed)} of {len(runs)} runs failed; see pa.log and model.log in {out}")
        results = {design: figures_of(folder) for design, folder in folders.items()}
        write_table(results, ROOT / args.table, args.run)
    except (VariantError, subprocess.CalledProcessError) as error:
        print(f"mim_doubled: {error}", file=sys.stderr)
        return 1
    print((ROOT / args.table).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
