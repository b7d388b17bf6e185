#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
from datetime import date
from pathlib import Path

CORNERS = ("tt", "ss_hot")
LEADS = ("0.25n", "0.5n", "0.75n")
SHIFTS = ("-0.1", "0", "0.1")
POINTS = [(lead, shift) for lead in LEADS for shift in SHIFTS
          if (lead == "0.5n") == (shift == "0")]
ROWS = (("pout", "output (dBm)"), ("drain_eff", "drain efficiency (%)"), ("am_pm", "phase shift (deg)"))


class TableError(Exception):
    pass


def read_values(paths):
    """Figures by (row, corner, lead, shift) from the values.csv of each signoff sim run."""
    figures = {}
    netlists = set()
    for path in paths:
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError as error:
            raise TableError(f"{path}: unreadable ({error})")
        for record in records:
            try:
                fields = record["where"].split()
                settings = dict(field.split("=", 1) for field in fields[1:])
                value = float(record["value"])
            except (KeyError, ValueError, AttributeError) as error:
                raise TableError(f"{path}: unreadable record {record} ({error})")
            key = (record["row"], fields[0], settings.get("lead", "0.5n"), settings.get("cdrain_shift", "0"))
            figures[key] = value
            netlists.add(record["netlist"])
    return figures, netlists


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git: {error}")
    return f"{head} with uncommitted changes" if dirty else head


def tuned_drain_cap(board=Path(__file__).resolve().parent / "board_unloaded.spice"):
    """The drain capacitance that the network is tuned on, as the board include gives it."""
    import re
    try:
        match = re.search(r"^\.param\s+cdrain=(\S+)", board.read_text(), re.MULTILINE)
    except OSError as error:
        raise TableError(f"{board}: unreadable ({error})")
    if not match:
        raise TableError(f"{board}: no .param cdrain")
    return match.group(1).replace("p", " pF")


def shift_words(shift):
    value = float(shift)
    return "nominal" if value == 0 else f"{100 * value:+.0f}%"


def document(figures, netlists, revision, blocks=None):
    cap = tuned_drain_cap()
    lines = [
        "# Package leads and drain capacitance",
        "",
        "We ran the pa bench at tt and ss_hot with every package lead (VDD, VDDPA and the core ground) at 0.25, 0.5 "
        f"and 0.75 nH, and with a capacitor of -10%, 0 or +10% of the {cap} drain capacitance added from each drain "
        f"to die ground. The output network sits on the die and is tuned on {cap} and on no lead. The -10% points use "
        "a negative capacitor, "
        "which ngspice integrates in a transient as long as the drain's net capacitance stays positive.",
        "",
        f"Figures are from `make leads` at commit {revision}, {date.today().isoformat()}, on the "
        f"{' and '.join(sorted(netlists))} as signoff labels the runs"
        + (f" ({blocks})" if blocks else "")
        + ", with the kit's models. This file is written by benches/leads_table.py from those runs.",
        "",
        "| corner | leads (nH) | drain capacitance | " + " | ".join(title for _, title in ROWS) + " |",
        "|---|---|---|" + "---|" * len(ROWS),
    ]
    missing = []
    for corner in CORNERS:
        for lead, shift in POINTS:
            values = [figures.get((row, corner, lead, shift)) for row, _ in ROWS]
            if None in values:
                missing.append(f"{corner} with {lead.rstrip('n')} nH and {shift_words(shift)}")
            cells = ["no figure" if value is None else f"{value:.2f}" for value in values]
            lines.append(f"| {corner} | {lead.rstrip('n')} | {shift_words(shift)} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "The specification asks for +12 dBm or more, 25% or more and 20 deg or less at every corner.",
    ]
    if missing:
        lines += ["", "These runs gave no figure or only some: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the pa bench over package leads and drain capacitance.")
    parser.add_argument("values", nargs="+", help="spec/values.csv of each signoff sim run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--blocks", help="what each block was simulated as, in words")
    args = parser.parse_args(argv)

    try:
        figures, netlists = read_values(args.values)
        if not netlists:
            raise TableError("no figures in " + ", ".join(args.values))
        text, missing = document(figures, netlists, commit(), args.blocks)
    except TableError as error:
        print(f"leads_table: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    if missing:
        print(f"leads_table: {len(missing)} runs without their figures, see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
