#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from variant import ROOT, VariantError, make_copy, replace_once, run_pa  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CODES = (127, 16)
HEADING = "## VDD power by block"

# Driver device names: XM[NP] then the stage's digit (1 and 2 make up the first
# stage's NAND and NOR), XMX then the cross-coupled pair's.
DRIVER_GROUPS = {"1": "s1", "2": "s1", "3": "s2", "4": "s3", "5": "s4"}
DRIVER_LABELS = (("s1", "driver, first stage (NAND and NOR)"), ("s2", "driver, second stage"),
                 ("s3", "driver, third stage"), ("s4", "driver, output stage"),
                 ("x1", "driver, cross-coupled pair 1 (S1)"), ("x2", "driver, cross-coupled pair 2 (S2)"),
                 ("x3", "driver, cross-coupled pair 3 (S3)"), ("x4", "driver, cross-coupled pair 4 (CARP, CARN)"))
CELLS = 33
SUPPLY_PARTS = ("XDAMPING", "XMSTORECHG", "XMSHAREP", "XMSTOP")
REMAINDER = "decoupling, damping, soft stop and leads (VDD power less the blocks)"


# NETLIST

def split_devices(text, group_of, source_prefix):
    """Puts the VDD terminals of each device on its group's node; returns the text and the groups met."""
    groups = []
    lines = []
    for line in text.splitlines():
        fields = line.split()
        parameters = [index for index, field in enumerate(fields) if "=" in field or field.startswith("$")]
        nodes = (parameters[0] if parameters else len(fields)) - 1
        if fields and fields[0][0] in "Xx" and "VDD" in fields[1:nodes]:
            group = group_of(fields[0])
            if group is not None:
                node = f"VDD_{group.upper()}"
                fields[1:nodes] = [node if field == "VDD" else field for field in fields[1:nodes]]
                line = " ".join(fields)
                if group not in groups:
                    groups.append(group)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    sources = "".join(f"{source_prefix}{group.upper()} VDD VDD_{group.upper()} 0\n" for group in groups)
    text, count = re.subn(r"^(\.subckt .*\n(?:\+.*\n)*)", lambda match: match.group(1) + sources, text,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise VariantError("no .subckt line")
    return text, groups


def driver_group(name):
    match = re.fullmatch(r"XM([NP])(\d)[PN]", name, flags=re.IGNORECASE)
    if match and match.group(2) in DRIVER_GROUPS:
        return DRIVER_GROUPS[match.group(2)]
    match = re.fullmatch(r"XMX(\d)[A-D]", name, flags=re.IGNORECASE)
    if match:
        return f"x{match.group(1)}"
    raise VariantError(f"driver device {name} on VDD belongs to no block")


def core_group(name):
    match = re.fullmatch(r"XPD([PN])(\d+)", name, flags=re.IGNORECASE)
    if match:
        return f"pd{match.group(1).lower()}{match.group(2)}"
    if name.upper() == "XBIAS":
        return "bias"
    # The driver splits its own VDD. The decoupling, the damping and the soft
    # stop draw next to no power while awake, so they stay in the remainder.
    if name.upper() in ("XDRV", *SUPPLY_PARTS) or re.fullmatch(r"XCD\d+", name, flags=re.IGNORECASE):
        return None
    raise VariantError(f"core instance {name} on VDD belongs to no block")


def split_netlists(folder):
    """Each block's VDD through its own 0 V source; returns the vectors of those sources' currents."""
    driver = folder / "cells" / "coira_driver.spice"
    text, driver_groups = split_devices(driver.read_text(), driver_group, "VSPLIT_")
    if sorted(driver_groups) != sorted(group for group, _ in DRIVER_LABELS):
        raise VariantError(f"{driver}: driver blocks {driver_groups}, expected {[g for g, _ in DRIVER_LABELS]}")
    driver.write_text(text)

    core = folder / "cells" / "coira_core.spice"
    text, core_groups = split_devices(core.read_text(), core_group, "VSPLIT_")
    expected = [f"pd{side}{cell}" for side in "pn" for cell in range(CELLS)] + ["bias"]
    if sorted(core_groups) != sorted(expected):
        raise VariantError(f"{core}: {len(core_groups)} blocks on VDD, expected {len(expected)}")
    core.write_text(text)

    vectors = {group: f"i(v.xcore.xdrv.vsplit_{group})" for group in driver_groups}
    vectors.update({group: f"i(v.xcore.vsplit_{group})" for group in core_groups})
    return vectors


def record_split(folder, vectors):
    """Makes the copy's pa deck save the block currents and write them beside each record."""
    deck = folder / "benches" / "pa.spice"
    names = " ".join(vectors.values())
    replace_once(deck, r"^(save .*\n(?:\+.*\n)*)", lambda match: match.group(1) + f"+ {names}\n")
    lets = "".join(f"  let split_{group} = {vector}\n" for group, vector in vectors.items())
    columns = " ".join(f"split_{group}" for group in vectors)
    replace_once(deck, r"^(  wrdata \$record .*\n)",
                 lambda match: match.group(1) + lets + f"  wrdata split_$record vdd_v {columns}\n")


# POWER

def selected_cells(code):
    """Cells whose pre-drivers the code selects: weight-4 cells 0 to 30, then 31 (B1) and 32 (B0)."""
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} out of range")
    cells = list(range(code >> 2))
    if code & 2:
        cells.append(31)
    if code & 1:
        cells.append(32)
    return cells


def block_power(path, groups):
    """Mean board VDD times each block's current over the last window that measure.py uses, in mW."""
    record = measure.read(path, ("vdd_v", *(f"split_{group}" for group in groups)))
    _, last = measure.windows(record, measure.PA_PERIODS, measure.F0)
    return {group: 1e3 * measure.mean(last, last["vdd_v"] * last[f"split_{group}"]) for group in groups}


def table_rows(powers, totals):
    """Rows of (label, mW at each code); powers and totals are keyed by code."""
    rows = []
    for group, label in DRIVER_LABELS:
        rows.append((label, [powers[code][group] for code in CODES]))
    driver = [sum(powers[code][group] for group, _ in DRIVER_LABELS) for code in CODES]
    rows.append(("driver, all", driver))
    for selected, label in ((True, "pre-drivers of selected cells"), (False, "pre-drivers of unselected cells")):
        values = []
        for code in CODES:
            chosen = set(selected_cells(code))
            cells = [cell for cell in range(CELLS) if (cell in chosen) == selected]
            values.append(sum(powers[code][f"pd{side}{cell}"] for side in "pn" for cell in cells))
        rows.append((label, values))
    rows.append(("bias ladder", [powers[code]["bias"] for code in CODES]))
    blocks = [sum(powers[code].values()) for code in CODES]
    rows.append((REMAINDER, [totals[code] - blocks[index]
                                                                       for index, code in enumerate(CODES)]))
    rows.append(("VDD power", [totals[code] for code in CODES]))
    return rows


def write_section(path, rows, per_cell, run, figures):
    text = path.read_text() if path.exists() else ""
    start = text.find(HEADING)
    if start < 0:
        raise VariantError(f"{path}: no heading '{HEADING}'")

    lines = [HEADING, "",
             f"Generated by scripts/power_split.py ({run}). Each block's VDD runs through its own 0 V source in a copy "
             f"of the netlists, and the pa bench runs on that copy, extracted array. Figures are the mean of board VDD "
             f"times the block's current over the last 8 carrier periods of each record, as the pa bench takes its "
             f"supply power. The logic runs in d_cosim and draws no supply current, so it has no row.", "",
             "| block | code 127 (mW) | code 16 (mW) |", "|---|---|---|"]
    lines += [f"| {label} | {values[0]:.2f} | {values[1]:.2f} |" for label, values in rows]
    lines += ["", f"A selected weight-4 cell's pre-drivers (both sides) draw {1e3 * per_cell[127]:.0f} uW at code 127, "
              f"an unselected one's {1e3 * per_cell[16]:.1f} uW at code 16. The same run gave "
              + ", ".join(f"{name} {figures[name]:.2f}" for name in ("pout_dbm", "supply_mw", "vddpa_mw", "vdd_mw"))
              + ".", ""]
    section = "\n".join(lines)
    following = text.find("\n## ", start + len(HEADING))
    end = len(text) if following < 0 else following + 1
    path.write_text(text[:start] + section + ("\n" + text[end:] if following >= 0 else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDD power of each block from one pa run.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/power_split")
    parser.add_argument("--doc", default="doc/power.md")
    parser.add_argument("--run", default="commit unknown", help="the run's name for the table")
    args = parser.parse_args(argv)
    folder = (ROOT / args.out).resolve()
    try:
        make_copy(folder)
        vectors = split_netlists(folder)
        record_split(folder, vectors)
        figures, records, missed = run_pa(folder, args.corner)
        powers = {code: block_power(records / f"split_pa_code{code}.txt", vectors) for code in CODES}
        totals = {127: figures["vdd_mw"]}
        totals[16] = 1e3 * measure.pa_code(records / "pa_code16.txt", measure.PA_PERIODS, measure.F0,
                                           measure.LOAD)["vdd_w"]
        rows = table_rows(powers, totals)
        per_cell = {127: powers[127]["pdp0"] + powers[127]["pdn0"], 16: powers[16]["pdp30"] + powers[16]["pdn30"]}
        write_section(ROOT / args.doc, rows, per_cell, f"pa at {args.corner}, {args.run}", figures)
    except (VariantError, measure.MeasureError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1
    print((ROOT / args.doc).read_text())
    if missed:
        print("power_split: the run missed rows:\n" + "\n".join(missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
