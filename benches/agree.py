#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402

CODES = (16, 64, 127)   # the specification's codes, and the default
RECORD_END = 810e-9   # as in benches/agree.spice
CODE_LINE = ".param code0=0 code1=0 code2=0 code3=0 code4=1 code5=0 code6=0"


class AgreeError(Exception):
    pass


# FIGURES

def errors(transistors, model):
    """Worst gain error in dB and phase error in degrees over the codes, and each code's pair."""
    if sorted(transistors) != sorted(model):
        raise AgreeError("the model and the transistors cover different codes")
    rows = []
    for code in sorted(transistors):
        amplitude_t, phase_t = transistors[code]
        amplitude_m, phase_m = model[code]
        if amplitude_t <= 0 or amplitude_m <= 0:
            raise AgreeError(f"code {code}: no output")
        rows.append((code, 20 * np.log10(amplitude_m / amplitude_t), measure.wrap_degrees(phase_m - phase_t)))
    gain = max(abs(row[1]) for row in rows)
    phase = max(abs(row[2]) for row in rows)
    return gain, phase, rows


# TRANSISTORS

def code_line(code):
    if not 0 <= code < 128:
        raise AgreeError(f"code {code} is outside 0 to 127")
    return ".param " + " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(7))


def whole_circuit(folder, codes=CODES):
    """Each code's amplitude and phase from its own run of the whole circuit."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise AgreeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    figures = {}
    for code in codes:
        run_folder = folder / f"code_{code:03d}"
        run_folder.mkdir(parents=True, exist_ok=True)
        body = rooted(ROOT / "benches" / "agree.spice", run_folder)
        if body.count(CODE_LINE) != 1:
            raise AgreeError("benches/agree.spice has no single code line to set")
        title, rest = body.replace(CODE_LINE, code_line(code)).split("\n", 1)
        deck = run_folder / "agree_run.spice"
        deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.control\nset num_threads=1\n.endc\n{rest}")
        with open(run_folder / "agree_run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise AgreeError(f"ngspice failed, see {run_folder / 'agree_run.log'}")
        figures[code] = read_code(run_folder / "agree.txt")
    return figures


def rooted(path, folder):
    """A deck's text with $ROOT spelled out, in it and in the project files that it includes.

    ngspice expands $ROOT in an include's path but not inside a model's
    string, such as the path of the logic's compiled Icarus file, so every
    included project file is copied into the run folder with $ROOT replaced.
    """
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(ROOT)):
            included = Path(fields[1])
            copy = folder.resolve() / f"{included.parent.name}_{included.name}"
            copy.write_text(rooted(included, folder))
            line = f".include {copy}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_code(path):
    """Amplitude and phase at the load over the settled end of one code's record."""
    record = measure.read(path, (*measure.PA_COLUMNS, "swdrain_p0"))
    if record.time[-1] < RECORD_END * (1 - 1e-6):
        raise AgreeError(f"{path}: ends at {record.time[-1] * 1e9:.1f} ns, before {RECORD_END * 1e9:.0f} ns")
    # enough for the settling windows and the subharmonic search
    start = RECORD_END - (measure.SUBHARMONIC_PERIODS + 1) / measure.F0
    code_record = record.clip(start, RECORD_END)
    code_record.path = str(path)
    result = measure.pa_record(code_record, measure.PA_PERIODS, measure.F0, measure.LOAD)
    return np.sqrt(2 * measure.LOAD * result["pout_w"]), result["phase_deg"]


def read_codes(folder, codes=CODES):
    return {code: read_code(Path(folder) / f"code_{code:03d}" / "agree.txt") for code in codes}


def parse_codes(text):
    """A comma-separated list of codes, or the specification's codes when empty."""
    if not text:
        return CODES
    try:
        codes = tuple(sorted({int(field) for field in text.split(",")}))
    except ValueError:
        raise AgreeError(f"codes '{text}' are not whole numbers separated by commas")
    for code in codes:
        code_line(code)
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistors at codes 16, 64 and 127.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--table", help="a model table already made at this corner (for a rerun)")
    parser.add_argument("--records", help="a run folder whose code_NNN/agree.txt records are already made (for a rerun)")
    # signoff runs the bench with no arguments, so make agree-corners passes its codes in the environment
    parser.add_argument("--codes", default=os.environ.get("AGREE_CODES", ""),
                        help="codes, with commas between them (default 16,64,127)")
    args = parser.parse_args(argv)
    if not args.out:
        print("agree: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        codes = parse_codes(args.codes)
        # The transistors first: the model bench at this corner has made the
        # table by the time they end, and it is copied, not made again.
        transistors = read_codes(args.records, codes) if args.records else whole_circuit(folder, codes)
        table = model_bench.model_table(args.table, folder)
        rows = model_bench.run_model(table.resolve(), folder)
        model = {code: (rows[code, 0], rows[code, 1]) for code in codes}
        gain, phase, pairs = errors(transistors, model)
    except (AgreeError, model_bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    with open(folder / "agree_points.txt", "w") as handle:
        handle.write("# Whole circuit on transistors, as run by benches/agree.py\n")
        handle.write("code amplitude_v phase_deg\n")
        for code in codes:
            handle.write(f"{code} {transistors[code][0]:.6f} {transistors[code][1]:.4f}\n")
    for code, gain_db, phase_deg in pairs:
        print(f"transistor_amplitude_{code}_v = {transistors[code][0]:.5f}")
        print(f"model_amplitude_{code}_v = {model[code][0]:.5f}")
        print(f"transistor_phase_{code}_deg = {transistors[code][1]:.3f}")
        print(f"model_phase_{code}_deg = {model[code][1]:.3f}")
        if codes != CODES:
            print(f"gain_error_{code}_db = {gain_db:.4f}")
            print(f"phase_error_{code}_deg = {phase_deg:.4f}")
    print(f"gain_error_db = {gain:.4f}")
    print(f"phase_error_deg = {phase:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
