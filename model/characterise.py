#!/usr/bin/env python3
import argparse
import fcntl
import hashlib
import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import array_solve  # noqa: E402

F0 = measure.F0
PERIOD = 1 / F0
DRIVER_PERIODS = 3          # the driver run's length; the chain has settled by its third period
CELL_PERIODS = 2            # each grid point; the last period is measured, within 0.005 dB of a third
CELL_STEP = "4p"            # largest time step of a grid point; no code moves by 0.003 dB from 2 ps
THERMOMETER_CELLS = 31
CELLS_A_SIDE = 33

# GRID
# Fundamental swing and even-mode 2f0 term of each drain, as fractions of
# VDDPA, and the drains' mean below VDDPA, in volts. The pa bench at tt gives
# a swing of 1.16 VDDPA, an even-mode term of 0.49 VDDPA and a mean 73 mV low
# at code 127.
SWINGS = (0.02, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5)
EVENS = (0.0, 0.2, 0.4, 0.6, 0.8)
MEAN_DROPS = (0.0, 0.12)

WEIGHTS = (4, 2, 1)
PREDRIVER_SIZES = {4: "wn=2 wp=4.5 wout=2.8", 2: "wn=1.333 wp=3 wout=1.4", 1: "wn=0.96 wp=2 wout=0.8"}
CELL_INDEX = {4: 0, 2: 31, 1: 32}   # the array cell that each weight's single cell copies
VDD_STEP = 0.02             # the driver run's lower VDD, below the corner's, for the carrier's delay per volt


class CharacteriseError(Exception):
    pass


# RUNS

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDPA")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not set: {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", "nominal") or "nominal",
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddpa": float(os.environ["SIGNOFF_VDDPA"]),
    }


def write_deck(template, folder, replacements):
    text = (ROOT / "model" / template).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CharacteriseError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    path = folder / template
    path.write_text(text)
    return path


def ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"{deck.name}: ngspice failed, see {log}")
    return text


def printed(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"no figure {name} in the run's output")
    return float(match.group(1))


# NETLIST

def subckt_body(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError(f"no subcircuit {name} in the netlist")
    return match.group(1)


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def single_cell_subckts(netlist_text):
    """A copy of each weight's cell, named char_cellW (DRAIN GATE VCAS VSS).

    The schematic netlist has the cells as subcircuits. In the extracted one
    the cells' devices and their wiring capacitance are picked out by the
    cell's inner node, and every other net but the cell's own becomes ground.
    """
    text = []
    if re.search(r"^\.subckt\s+coira_cell4\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        for weight in WEIGHTS:
            text.append(f".subckt char_cell{weight} DRAIN GATE VCAS VSS\n"
                        f"XCELL DRAIN GATE VCAS VSS coira_cell{weight}\n.ends")
        return "\n".join(text)

    array = joined_lines(subckt_body(netlist_text, "coira_array"))
    for weight in WEIGHTS:
        index = CELL_INDEX[weight]
        inner = f"xp{index}.mid".lower()
        rename = {"drainp": "DRAIN", f"gatep{index}": "GATE", "vcas": "VCAS", "vss": "VSS", inner: "MID"}
        devices = []
        for line in array[1:]:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            element = fields[0][0].upper()
            if element == "X" and "fet" in line:
                nodes = [field.lower() for field in fields[1:5]]
                if inner not in nodes:
                    continue
                mapped = [rename.get(node, "VSS") for node in nodes]
                devices.append(" ".join([fields[0], *mapped, *fields[5:]]))
            elif element == "C":
                nodes = [field.lower() for field in fields[1:3]]
                if inner not in nodes and f"gatep{index}" not in nodes:
                    continue
                mapped = [rename.get(node, "VSS") for node in nodes]
                if mapped[0] != mapped[1]:
                    devices.append(" ".join([fields[0], *mapped, *fields[3:]]))
        if not any(line.upper().startswith("X") for line in devices):
            raise CharacteriseError(f"no devices of cell {index} (node {inner}) in the extracted array")
        text.append(f".subckt char_cell{weight} DRAIN GATE VCAS VSS\n" + "\n".join(devices) + "\n.ends")
    return "\n".join(text)


# DRIVER RUN

def driver_run(folder, env):
    deck = write_deck("driver_run.spice", folder, {"HEADER": env["header"], "NETLIST": env["netlist"],
                                                  "ROOT": str(ROOT), "VDD_LOW": f"{env['vdd'] - VDD_STEP:.4f}"})
    ngspice(deck, folder)
    return driver_results(folder)


def driver_results(folder):
    record = measure.read(folder / "carrier.txt", ("source", "carp", "carn", "ivdd"))
    # The kept period starts at the middle of CARP's high half, so that the
    # cell runs' operating point has the selected gates high.
    last = record.clip((DRIVER_PERIODS - 1) * PERIOD, DRIVER_PERIODS * PERIOD)
    carp = measure.fourier(last, last["carp"], F0)
    start = (DRIVER_PERIODS - 2) * PERIOD + (-np.angle(carp) / (2 * np.pi * F0)) % PERIOD
    window = record.clip(start, start + PERIOD)
    source = measure.fourier(window, window["source"], F0)
    delay = -np.angle(carp / source) / (2 * np.pi * F0)
    return {
        "window": window,
        "start": start,
        "source_phasor": source * np.exp(2j * np.pi * F0 * start),
        "carrier_delay_ps": (delay % PERIOD) * 1e12,
        "carrier_delay_code0_ps": carrier_delay(folder / "carrier_code0.txt") * 1e12,
        "carrier_delay_per_v_ps": delay_per_volt(folder / "carrier.txt", folder / "carrier_vdd_low.txt"),
        "ivdd_127_ma": measure.mean(window, window["ivdd"]) * 1e3,
    }


def delay_per_volt(nominal, low, step=VDD_STEP):
    """The carrier's extra delay at code 127 per volt that VDD falls, in ps."""
    extra = (carrier_delay(low) - carrier_delay(nominal) + PERIOD / 2) % PERIOD - PERIOD / 2
    return extra / step * 1e12


def carrier_delay(path):
    """Delay of CARP's fundamental from the source's, over the run's last period."""
    record = measure.read(path, ("source", "carp"))
    last = record.clip((DRIVER_PERIODS - 1) * PERIOD, DRIVER_PERIODS * PERIOD)
    ratio = measure.fourier(last, last["carp"], F0) / measure.fourier(last, last["source"], F0)
    return (-np.angle(ratio) / (2 * np.pi * F0)) % PERIOD


def simplified(time, values, tolerance):
    """Points that keep a piecewise-linear copy within tolerance of every sample.

    Each PWL corner is a breakpoint for ngspice, so a point every picosecond
    would set the time step of every cell run.
    """
    keep = [0, len(time) - 1]
    stack = [(0, len(time) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(time[inner], [time[first], time[last]], [values[first], values[last]])
        worst = int(np.argmax(np.abs(values[inner] - line)))
        if abs(values[inner][worst] - line[worst]) > tolerance:
            middle = int(inner[worst])
            keep.append(middle)
            stack += [(first, middle), (middle, last)]
    return np.array(sorted(keep))


def pwl(window, start, column, periods, tolerance=0.01):
    # One period, shifted to start at zero, repeated.
    time = window.time - start
    values = window[column]
    keep = simplified(time, values, tolerance)[:-1]
    points = []
    for period in range(periods):
        for moment, value in zip(time[keep], values[keep]):
            points.append(f"{moment + period * PERIOD:.6e} {value:.5f}")
    points.append(f"{periods * PERIOD:.6e} {values[0]:.5f}")
    return " ".join(points)


# NETWORK RUN

def network_run(folder, env):
    deck = write_deck("network_run.spice", folder, {"HEADER": env["header"], "ROOT": str(ROOT)})
    return network_results(ngspice(deck, folder))


def network_results(text):
    def value(name):
        return printed(text, name)
    return {
        "z_f0": complex(value("real(zdiff_half)"), value("imag(zdiff_half)")),
        "transfer": complex(value("real(transfer)"), value("imag(transfer)")),
        "z_even": complex(value("real(zeven)"), value("imag(zeven)")),
        "r_dc": value("rdc_side"),
        "r_die_pa": value("rdie_pa"),
        "r_die_core": value("rdie_core"),
    }


# WAKE RUN

def wake_run(folder, env):
    deck = write_deck("wake_run.spice", folder, {"HEADER": env["header"], "NETLIST": env["netlist"],
                                                "ROOT": str(ROOT)})
    ngspice(deck, folder)
    return wake_results(folder)


def wake_results(folder):
    record = measure.read(folder / "wake.txt", ("vcas", "ivdd", "ivddpa"))
    return array_solve.wake_constants(record.time, record["vcas"], record["ivdd"], record["ivddpa"])


# CELL RUNS

def gate_lines(env):
    gates = " ".join([f"GATEP{index}" for index in range(CELLS_A_SIDE)] +
                     [f"GATEN{index}" for index in range(CELLS_A_SIDE)])
    sources = []
    for index in range(CELLS_A_SIDE):
        for side, offset in (("P", 1), ("N", 1 + CELLS_A_SIDE)):
            sources.append(f"BG{side}{index} GATE{side}{index} 0 V = abs(v(sel) - {index + offset}) < 0.5 ? {env['vdd']} : 0")
    return gates, "\n".join(sources)


def bus_lines(netlist_text):
    """The array's capacitors from a drain to anything but a cell, and its MIM.

    Drains become BUSP and BUSN, every other net ground.
    """
    array = joined_lines(subckt_body(netlist_text, "coira_array"))
    rename = {"drainp": "BUSP", "drainn": "BUSN"}
    cell_net = re.compile(r"^(x[pn]\d+\.mid|gate[pn]\d+)$")
    lines = []
    for line in array[1:]:
        fields = line.split()
        if not fields:
            continue
        element = fields[0][0].upper()
        if element == "C":
            nodes = [field.lower() for field in fields[1:3]]
        elif element == "X" and "cap_mim" in line:
            nodes = [field.lower() for field in fields[1:3]]
        else:
            continue
        if not any(node in rename for node in nodes) or any(cell_net.match(node) for node in nodes):
            continue
        mapped = [rename.get(node, "0") for node in nodes]
        if mapped[0] != mapped[1]:
            lines.append(" ".join([f"{fields[0]}_bus", *mapped, *fields[3:]]))
    if not any("cap_mim" in line for line in lines):
        raise CharacteriseError("no MIM across the drains in the array")
    return "\n".join(lines)


def array_dc_run(folder, env):
    gates, sources = gate_lines(env)
    deck = write_deck("array_dc_run.spice", folder, {"HEADER": env["header"], "NETLIST": env["netlist"],
                                                    "ARRAY_GATES": gates, "GATE_SOURCES": sources})
    ngspice(deck, folder)
    return array_dc_currents(folder / "array_dc.txt")


def array_dc_currents(path):
    """Each cell's DC current, over the sweep's first point, where every cell is off."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][1:] != ["ip", "in"]:
        raise CharacteriseError(f"{path}: no columns ip and in")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise CharacteriseError(f"{path}: a non-numeric field")
    if table.shape != (2 * CELLS_A_SIDE + 1, 3):
        raise CharacteriseError(f"{path}: {table.shape[0]} points, not {2 * CELLS_A_SIDE + 1}")
    p_side = table[1:1 + CELLS_A_SIDE, 1] - table[0, 1]
    n_side = table[1 + CELLS_A_SIDE:, 2] - table[0, 2]
    return p_side, n_side


def cells_deck(folder, env, driver, align, grid, off_predrivers):
    # A cell that is not selected has its gate held low by its pre-driver's
    # output nfet. Only the alignment run, which also gives the pre-drivers'
    # supply currents, has those pre-drivers; the grid holds the gates at
    # ground, which halves its time.
    singles, saves = [], ["i(vmbusp)", "i(vmbusn)"]
    for weight in WEIGHTS:
        for state in ("on", "off"):
            for side, carrier, drain in (("p", "CARP", "DRAINP"), ("n", "CARN", "DRAINN")):
                name = f"{weight}{state}{side}".upper()
                code = "CODEON" if state == "on" else "CODEOFF"
                if state == "on" or off_predrivers:
                    gate = f"XPD{name} {carrier} {code} G{name} VDD{name} 0 coira_predriver {PREDRIVER_SIZES[weight]}"
                else:
                    gate = f"VG{name} G{name} 0 0"
                singles += [f"VVDD{name} VDD{name} 0 {env['vdd']}", gate,
                            f"CW{name} G{name} 0 3f",
                            f"VM{name} {drain} D{name} 0",
                            f"XC{name} D{name} G{name} VCAS 0 char_cell{weight}"]
                saves += [f"i(vm{name.lower()})", f"i(vvdd{name.lower()})"]
    single_dc_p = " ".join(f"i(vm{weight}onp)" for weight in WEIGHTS)
    single_dc_n_lets = "\n".join(f"let dc{weight}onn = i(vm{weight}onn)" for weight in WEIGHTS)
    single_dc_n = " ".join(f"dc{weight}onn" for weight in WEIGHTS)
    steps = []
    for index, (swing, even, drop) in enumerate(grid):
        steps += [f"alter vswing dc = {swing:.5f}", f"alter veven dc = {even:.5f}",
                  f"alter vmean dc = {env['vddpa'] - drop:.5f}", f"alter valign dc = {align:.6f}",
                  f"tran 1p {CELL_PERIODS * PERIOD:.6e} 0 {CELL_STEP}",
                  f"wrdata grid_{index:03d}.txt {' '.join(saves)}",
                  "destroy all"]
    return write_deck("cells_run.spice", folder, {
        "HEADER": env["header"], "NETLIST": env["netlist"],
        "CELL_SUBCKTS": single_cell_subckts(Path(env["netlist"]).read_text()),
        "CARP": pwl(driver["window"], driver["start"], "carp", CELL_PERIODS + 1),
        "CARN": pwl(driver["window"], driver["start"], "carn", CELL_PERIODS + 1),
        "BUS": bus_lines(Path(env["netlist"]).read_text()),
        "SINGLE_CELLS": "\n".join(singles), "SAVES": " ".join(saves),
        "VDD": f"{env['vdd']}", "SINGLE_DC_P": single_dc_p, "SINGLE_DC_N_LETS": single_dc_n_lets, "SINGLE_DC_N": single_dc_n,
        "GRID": "\n".join(steps),
    })


def read_grid_point(path, start):
    names = ["i(vmbusp)", "i(vmbusn)"]
    for weight in WEIGHTS:
        for state in ("on", "off"):
            for side in ("p", "n"):
                names += [f"i(vm{weight}{state}{side})", f"i(vvdd{weight}{state}{side})"]
    record = measure.read(path, names)
    window = record.clip(start, start + PERIOD)
    harmonics = {}
    for name in names:
        values = window[name]
        harmonics[name] = (measure.mean(window, values), measure.fourier(window, values, F0),
                           measure.fourier(window, values, 2 * F0))
    return harmonics


def cell_runs(folder, env, driver, align, grid, off_predrivers=False):
    deck = cells_deck(folder, env, driver, align, grid, off_predrivers)
    ngspice(deck, folder)
    return read_cell_runs(folder, grid)


def read_cell_runs(folder, grid):
    start = (CELL_PERIODS - 1) * PERIOD
    return [read_grid_point(folder / f"grid_{index:03d}.txt", start) for index in range(len(grid))]


def single_dc_currents(folder):
    p_side = (folder / "single_dc_p.txt").read_text()
    n_side = (folder / "single_dc_n.txt").read_text()
    currents = {}
    for weight in WEIGHTS:
        currents[weight, "p"] = printed(p_side, f"i(vm{weight}onp)")
        currents[weight, "n"] = printed(n_side, f"dc{weight}onn")
    return currents


# TABLE

def write_table(path, env, driver, network, wake, table, scale):
    lines = [f"# COIRA model table, written by model/characterise.py from block runs at {env['corner']}.",
             f"corner {env['corner']}",
             f"seed {env['seed']}",
             f"vdd_v {env['vdd']}",
             f"vddpa_v {env['vddpa']}",
             f"carrier_hz {F0}",
             f"carrier_delay_ps {driver['carrier_delay_ps']:.3f}",
             f"carrier_delay_code0_ps {driver['carrier_delay_code0_ps']:.3f}",
             f"carrier_delay_per_v_ps {driver['carrier_delay_per_v_ps']:.2f}",
             f"vcas_v {wake['vcas_v']:.5f}",
             f"precharge_tau_ns {wake['precharge_tau_ns']:.4f}",
             f"wake_tau_ns {wake['wake_tau_ns']:.4f}",
             f"sleep_tau_ns {wake['sleep_tau_ns']:.4f}",
             f"wake_settle_us {wake['settle_us']:.5f}",
             f"ivdd_sleep_ua {wake['ivdd_sleep_ua']:.5f}",
             f"ivddpa_sleep_ua {wake['ivddpa_sleep_ua']:.5f}",
             f"network_z_f0_ohm {abs(network['z_f0']):.3f}",
             f"network_z_even_2f0_ohm {abs(network['z_even']):.3f}",
             f"cell_scale_min {scale.min():.5f}",
             f"cell_scale_max {scale.max():.5f}",
             "code amplitude_v phase_deg ivddpa_ma ivdd_ma"]
    for row in table:
        lines.append(f"{row['code']} {row['amplitude_v']:.6f} {row['phase_deg']:.4f} "
                     f"{row['ivddpa_ma']:.4f} {row['ivdd_ma']:.4f}")
    path.write_text("\n".join(lines) + "\n")


def grid_points(env):
    return [(swing * env["vddpa"], even * env["vddpa"], drop)
            for swing in SWINGS for even in EVENS for drop in MEAN_DROPS]


def block_runs(folder, env):
    """The driver, network and wake runs."""
    return {"driver": driver_run(folder, env), "network": network_run(folder, env), "wake": wake_run(folder, env)}


def characterise(folder, env, runs=True):
    """The block runs, unless runs is False and the folder holds them, then the solve and the table."""
    folder.mkdir(parents=True, exist_ok=True)
    probe_folder = folder / "align"
    probe = [(SWINGS[0] * env["vddpa"], 0.0, 0.0)]
    grid = grid_points(env)
    if runs:
        blocks = shared_blocks(folder, env)
        driver = blocks["driver"]
        # Alignment: one small swing, to find the phase of the selected cell's current
        probe_folder.mkdir(exist_ok=True)
        point = cell_runs(probe_folder, env, driver, 0.0, probe, off_predrivers=True)[0]
        align = array_solve.alignment(point)
        points = cell_runs(folder, env, driver, align, grid)
        p_side, n_side = array_dc_run(folder, env)
    else:
        blocks = pickle.loads((folder / BLOCKS).read_bytes())
        driver = blocks["driver"]
        point = read_cell_runs(probe_folder, probe)[0]
        align = array_solve.alignment(point)
        points = read_cell_runs(folder, grid)
        p_side, n_side = array_dc_currents(folder / "array_dc.txt")

    network, wake = blocks["network"], blocks["wake"]
    single_dc = single_dc_currents(folder)
    cells = array_solve.CellGrid(SWINGS, EVENS, MEAN_DROPS, env["vddpa"], align, points, point)
    scale = array_solve.cell_scales(p_side, n_side, single_dc)
    table = array_solve.solve_codes(cells, network, driver, scale, env["vddpa"])
    write_table(folder / "coira_pa.table", env, driver, network, wake, table, scale)
    write_solution(folder / "solution.txt", table)
    return folder / "coira_pa.table"


# SHARED TABLES
# The model, evm and agree benches characterise the same blocks at the same
# corner. The first run to reach a corner and seed makes the table and leaves
# a copy under build/characterised, keyed by a hash of everything the table
# depends on. A run that finds the key's lock held waits for it and copies the
# table. A run that finds no table after the lock characterises itself.
SHARED = ROOT / "build" / "characterised"
SOURCES = ("model/*.py", "model/*.spice", "cells/*.spice", "benches/measure.py")


def table_key(env, root=ROOT):
    digest = hashlib.sha256()
    for name in ("corner", "seed", "vdd", "vddpa"):
        digest.update(f"{name}={env[name]}\n".encode())
    digest.update(Path(env["header"]).read_bytes())
    # The netlist's comments name the bench that it was written for.
    netlist = [line for line in Path(env["netlist"]).read_text().splitlines() if not line.startswith("*")]
    digest.update("\n".join(netlist).encode())
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            digest.update(path.relative_to(root).as_posix().encode() + b"\0")
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def shared_table(folder, env, shared=SHARED, make=None, root=ROOT):
    """The table for the run folder, made here or copied from the run that made it."""
    make = make or characterise
    folder.mkdir(parents=True, exist_ok=True)
    key = table_key(env, root)
    shared.mkdir(parents=True, exist_ok=True)
    made = shared / f"{key}.table"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if made.exists():
            shutil.copyfile(made, folder / "coira_pa.table")
            origin = (shared / f"{key}.origin").read_text().strip()
            with open(folder / "characterisation.txt", "a") as note:
                note.write(f"table {key} copied, made in {origin}\n")
            return folder / "coira_pa.table"
        path = make(folder, env)
        partial = shared / f"{key}.partial"
        shutil.copyfile(path, partial)
        (shared / f"{key}.origin").write_text(f"{folder.resolve()}\n")
        partial.rename(made)
        with open(folder / "characterisation.txt", "a") as note:
            note.write(f"table {key} made here\n")
        return path


# SHARED BLOCKS
# The driver, network and wake runs are made once a corner on its nominal
# devices, by the first run to need them, and every seed at that corner takes
# them. Their mismatch moves every code's output alike (the carrier's duty
# cycle and VCAS), so it moves neither the code steps nor the phase shift. The
# cell runs and the array DC run, which hold the spread between codes, still
# take each seed's own devices. At a seed the header differs from the nominal
# one only in its title, the mismatch switch and the seed.
BLOCKS = "blocks.pickle"


def nominal_header(env, folder):
    text = Path(env["header"]).read_text()
    lines = text.splitlines()
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    text = "\n".join(line for line in lines if not re.match(r"^\.option\s+seed\s*=", line, re.IGNORECASE)) + "\n"
    text, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise CharacteriseError(f"{env['header']}: {count} MC_MM_SWITCH lines, not one")
    path = folder / "nominal_header.spice"
    path.write_text(text)
    return path


def shared_blocks(folder, env, shared=SHARED, make=None, root=ROOT):
    """The corner's block runs on nominal devices, made in the folder or taken from the run that made them."""
    make = make or block_runs
    nominal = dict(env, header=str(nominal_header(env, folder)), seed="nominal")
    key = table_key(nominal, root)
    shared.mkdir(parents=True, exist_ok=True)
    made = shared / f"{key}.blocks"
    with open(shared / f"{key}.blocks.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if made.exists():
            shutil.copyfile(made, folder / BLOCKS)
            origin = (shared / f"{key}.blocks.origin").read_text().strip()
            with open(folder / "characterisation.txt", "a") as note:
                note.write(f"blocks {key} copied, made in {origin}\n")
            return pickle.loads((folder / BLOCKS).read_bytes())
        blocks = make(folder, nominal)
        (folder / BLOCKS).write_bytes(pickle.dumps(blocks))
        partial = shared / f"{key}.blocks.partial"
        shutil.copyfile(folder / BLOCKS, partial)
        (shared / f"{key}.blocks.origin").write_text(f"{folder.resolve()}\n")
        partial.rename(made)
        with open(folder / "characterisation.txt", "a") as note:
            note.write(f"blocks {key} made here\n")
        return blocks


def write_solution(path, table):
    lines = ["# Drain swing, even-mode 2f0 term and mean drop of each code, from model/characterise.py",
             "code swing_v even_v drop_v"]
    for row in table[1:]:
        lines.append(f"{row['code']} {row['swing_v']:.5f} {row['even_v']:.5f} {row['drop_v']:.5f}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs and the model's per-code table at one corner and seed.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="folder for the runs and the table")
    parser.add_argument("--solve-only", action="store_true",
                        help="solve again from the runs already in --out, without simulating")
    args = parser.parse_args(argv)
    if not args.out:
        print("characterise: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        if args.solve_only:
            path = characterise(Path(args.out), environment(), runs=False)
        else:
            path = shared_table(Path(args.out), environment())
    except (CharacteriseError, measure.MeasureError, array_solve.SolveError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: table {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
