#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def run_figures(logs, names):
    """The named figures a run printed, from its logs (the deck's and the post's). A figure printed
    twice is an error."""
    lines = []
    for log in logs:
        try:
            lines += Path(log).read_text(errors="replace").splitlines()
        except OSError as error:
            raise TableError(f"{log}: unreadable ({error})")
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise TableError(f"{log}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is not a number")
    return found


def collect(folder, corners, parameter, values, names):
    """Figures by (corner, value); None where a run gave none."""
    table, missing = {}, []
    for corner in corners:
        for value in values:
            run = Path(folder) / (f"{corner}_{parameter}_{value}" if parameter else corner)
            logs = [run / name for name in ("run.log", "post.log") if (run / name).exists()]
            figures = run_figures(logs, names) if logs else {}
            absent = [name for name in names if name not in figures]
            if absent:
                missing.append(f"{run.name}: no {', '.join(absent)}")
            table[corner, value] = figures
    return table, missing


def markdown(table, corners, values, parameter, columns, title, run):
    heading = ["corner", parameter] if parameter else ["corner"]
    lines = [f"Table: {title}. Written by scripts/records_table.py from {run}.", "",
             "| " + " | ".join(heading + [label for _, label, _ in columns]) + " |",
             "|" + "---|" * (len(heading) + len(columns))]
    for corner in corners:
        for value in values:
            figures = table[corner, value]
            cells = [corner, value] if parameter else [corner]
            for name, _, digits in columns:
                cells.append(f"{figures[name]:.{digits}f}" if name in figures else "no figure")
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def parse_columns(text):
    columns = []
    for item in text.split(","):
        try:
            name, label, digits = item.split(":")
            columns.append((name.strip(), label.strip(), int(digits)))
        except ValueError:
            raise TableError(f"column '{item}' is not NAME:LABEL:DIGITS")
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(description="A markdown table of the figures of a recorded signoff sim sweep.")
    parser.add_argument("folder", help="the bench's folder of runs (OUT/spec/BENCH)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--parameter", default="", help="the swept parameter, if any")
    parser.add_argument("--values", default="", help="its values, as signoff names the runs")
    parser.add_argument("--columns", required=True, help="NAME:LABEL:DIGITS, with commas between them")
    parser.add_argument("--title", required=True)
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        columns = parse_columns(args.columns)
        corners = args.corners.split()
        values = args.values.split() if args.parameter else [""]
        if args.parameter and not values:
            raise TableError("a parameter needs its values")
        table, missing = collect(args.folder, corners, args.parameter, values, [name for name, _, _ in columns])
        Path(args.out).write_text(markdown(table, corners, values, args.parameter, columns, args.title, args.run))
    except TableError as error:
        print(f"records_table: {error}", file=sys.stderr)
        return 1
    print(f"records_table: wrote {args.out}")
    for line in missing:
        print(f"records_table: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
