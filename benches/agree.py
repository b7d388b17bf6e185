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
SUPPLY_LINE = ".param vdd=1.8 vddpa=1.5"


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


def whole_circuit(folder, codes=CODES, edit=None, parallel=1):
    """Each code's amplitude and phase from its own run of the whole circuit.

    edit(name, text), if given, changes the deck and each project file that
    it includes, by file name, before the run. parallel runs go at once, each
    in its own folder on one thread.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise AgreeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    supplies = supply_line(os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_VDDPA"))
    runs = []
    for code in codes:
        run_folder = folder / f"code_{code:03d}"
        run_folder.mkdir(parents=True, exist_ok=True)
        body = rooted(ROOT / "benches" / "agree.spice", run_folder, edit)
        if body.count(CODE_LINE) != 1 or body.count(SUPPLY_LINE) != 1:
            raise AgreeError("benches/agree.spice has no single code line or supply line to set")
        # The deck's supplies come after the header and would win over the corner's.
        body = body.replace(CODE_LINE, code_line(code)).replace(SUPPLY_LINE, supplies)
        title, rest = body.split("\n", 1)
        deck = run_folder / "agree_run.spice"
        deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.control\nset num_threads=1\n.endc\n{rest}")
        runs.append((code, run_folder, deck))

    figures = {}
    for start in range(0, len(runs), parallel):
        batch = []
        for code, run_folder, deck in runs[start:start + parallel]:
            log = open(run_folder / "agree_run.log", "w")
            batch.append((code, run_folder, log,
                          subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_folder, stdout=log,
                                           stderr=subprocess.STDOUT)))
        failed = []
        for code, run_folder, log, process in batch:
            if process.wait() != 0:
                failed.append(run_folder)
            log.close()
        if failed:
            raise AgreeError("ngspice failed, see " + ", ".join(str(path / "agree_run.log") for path in failed))
        for code, run_folder, _, _ in batch:
            figures[code] = read_code(run_folder / "agree.txt")
    return figures


def supply_line(vdd, vddpa):
    """The deck's supply parameters at the corner that signoff names."""
    try:
        vdd, vddpa = float(vdd), float(vddpa)
    except (TypeError, ValueError):
        raise AgreeError("SIGNOFF_VDD and SIGNOFF_VDDPA must be set to numbers")
    return f".param vdd={vdd:g} vddpa={vddpa:g}"


def rooted(path, folder, edit=None):
    """A deck's text with $ROOT spelled out, in it and in the project files that it includes.

    ngspice expands $ROOT in an include's path but not inside a model's
    string, such as the path of the logic's compiled Icarus file, so every
    included project file is copied into the run folder with $ROOT replaced.
    """
    text = path.read_text().replace("$ROOT", str(ROOT))
    if edit:
        text = edit(path.name, text)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(ROOT)):
            included = Path(fields[1])
            copy = folder.resolve() / f"{included.parent.name}_{included.name}"
            copy.write_text(rooted(included, folder, edit))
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


# TABLE OVER CORNERS

CODES_HEADER = "code transistor_amplitude_v transistor_phase_deg model_amplitude_v model_phase_deg gain_error_db phase_error_deg"


def write_codes(path, transistors, model, pairs):
    lines = [CODES_HEADER]
    for code, gain_db, phase_deg in pairs:
        lines.append(f"{code} {transistors[code][0]:.6f} {transistors[code][1]:.4f} "
                     f"{model[code][0]:.6f} {model[code][1]:.4f} {gain_db:.4f} {phase_deg:.4f}")
    path.write_text("\n".join(lines) + "\n")


def read_codes_file(path):
    """Rows of one corner's agree_codes.txt, keyed by code."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise AgreeError(f"{path}: unreadable ({error})")
    if not lines or " ".join(lines[0]) != CODES_HEADER:
        raise AgreeError(f"{path}: not a table of codes")
    rows = {}
    for fields in lines[1:]:
        if len(fields) != 7:
            raise AgreeError(f"{path}: a row of {len(fields)} fields")
        try:
            rows[int(fields[0])] = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise AgreeError(f"{path}: a non-numeric field")
    if len(rows) < 1:
        raise AgreeError(f"{path}: no codes")
    return rows


def corner_table(folder, corners, run):
    """Markdown table of every code and corner, and the worst errors, from each corner's agree_codes.txt."""
    tables = {corner: read_codes_file(Path(folder) / corner / "agree_codes.txt") for corner in corners}
    codes = sorted(tables[corners[0]])
    for corner in corners:
        if sorted(tables[corner]) != codes:
            raise AgreeError(f"{corner}: codes {sorted(tables[corner])}, not {codes}")
    lines = [f"Model against the whole circuit on transistors, {run}.", "",
             "| corner | code | transistors (V, deg) | model (V, deg) | gain error (dB) | phase error (deg) |",
             "|---|---|---|---|---|---|"]
    figures = []
    for corner in corners:
        for code in codes:
            amplitude_t, phase_t, amplitude_m, phase_m, gain_db, phase_deg = tables[corner][code]
            lines.append(f"| {corner} | {code} | {amplitude_t:.4f}, {phase_t:.2f} | {amplitude_m:.4f}, {phase_m:.2f} "
                         f"| {gain_db:+.3f} | {phase_deg:+.2f} |")
            figures += [(f"transistor_amplitude_{code}_v_{corner}", amplitude_t),
                        (f"model_amplitude_{code}_v_{corner}", amplitude_m),
                        (f"transistor_phase_{code}_deg_{corner}", phase_t),
                        (f"model_phase_{code}_deg_{corner}", phase_m),
                        (f"gain_error_{code}_db_{corner}", gain_db),
                        (f"phase_error_{code}_deg_{corner}", phase_deg)]
    lines += ["", "| corner | phase shift, code " + f"{codes[-1]} to {codes[0]}" + ", transistors (deg) | model (deg) |",
              "|---|---|---|"]
    for corner in corners:
        rows = tables[corner]
        shift_t = measure.wrap_degrees(rows[codes[0]][1] - rows[codes[-1]][1])
        shift_m = measure.wrap_degrees(rows[codes[0]][3] - rows[codes[-1]][3])
        lines.append(f"| {corner} | {shift_t:.2f} | {shift_m:.2f} |")
    worst_gain = max(abs(row[4]) for table in tables.values() for row in table.values())
    worst_phase = max(abs(row[5]) for table in tables.values() for row in table.values())
    figures += [("worst_gain_error_db", worst_gain), ("worst_phase_error_deg", worst_phase)]
    lines += ["", f"Worst over the codes and corners: {worst_gain:.3f} dB and {worst_phase:.2f} deg."]
    return "\n".join(lines) + "\n", figures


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
    parser.add_argument("--collect", help="make the table over corners from this folder's CORNER/agree_codes.txt")
    parser.add_argument("--corners", default="tt ss_cold ss_hot ff_hot", help="corners to collect, with spaces")
    parser.add_argument("--output", help="the collected table's file")
    parser.add_argument("--run", default="agree bench", help="what made the runs, for the table's first line")
    args = parser.parse_args(argv)
    if args.collect:
        return collect(args)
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

    write_codes(folder / "agree_codes.txt", transistors, model, pairs)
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


def collect(args):
    try:
        text, figures = corner_table(args.collect, args.corners.split(), args.run)
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    if args.output:
        Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
