#!/usr/bin/env python3
import argparse
import glob
import json
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "coira_logic"
KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = KIT + "/spice/sky130_fd_sc_hd.spice"
DONT_USE = ["sky130_fd_sc_hd__probe_p_*", "sky130_fd_sc_hd__probec_p_*", "sky130_fd_sc_hd__lpflow_*"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

# Subcircuit ports, in the order of coira_logic_cosim, so that either can stand in a deck
PORTS = (["CLK", "RST_N", "EN"] + [f"CODE[{bit}]" for bit in range(7)] + ["PT_EN", "PT_DATA", "PT_SHIFT"]
         + [f"T[{bit}]" for bit in range(31)] + ["B[0]", "B[1]"] + [f"PH[{bit}]" for bit in range(15)]
         + ["BIAS_EN", "PRECHARGE", "SLEEP", "SLEEP_B", "READY"])


class NetlistError(Exception):
    pass


# SYNTHESIS

def synthesis_script(sources, liberty, json_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS --top {TOP} " + " ".join(sources),
        f"synth -flatten -top {TOP}",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        # Outputs that synthesis gives one driver, such as BIAS_EN and SLEEP_B, each get a buffer.
        "insbuf -buf sky130_fd_sc_hd__buf_2 A X",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
        "",
    ])


def synthesize(sources, liberty, work):
    work.mkdir(parents=True, exist_ok=True)
    script = work / "synth.ys"
    json_path = work / f"{TOP}.json"
    log = work / "yosys.log"
    script.write_text(synthesis_script(sources, liberty, json_path))
    json_path.unlink(missing_ok=True)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError("yosys not found")
    if result.returncode != 0:
        raise NetlistError(f"yosys failed (exit {result.returncode}), see {log}")
    return json.loads(json_path.read_text())


# KIT SUBCIRCUITS

def kit_ports(text):
    """Port order of every .subckt in a SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


# CONVERSION

def node_name(port_bit):
    """T[3] becomes T3."""
    return re.sub(r"\[(\d+)\]$", r"\1", port_bit)


def convert(design, ports_of, source_note):
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"no module {TOP} in the synthesized netlist")
    module = modules[TOP]

    # Port bits
    names = {}
    found = []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            label = f"{port}[{index}]" if len(bits) > 1 else port
            found.append(label)
            if isinstance(bit, str):
                raise NetlistError(f"port bit {label} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node_name(label)} share one net")
            names[bit] = node_name(label)
    if sorted(found) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(found))
        extra = sorted(set(found) - set(PORTS))
        raise NetlistError(f"ports differ from {TOP}'s: missing {missing}, extra {extra}")

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"undriven or unknown bit '{bit}'")
            return CONSTANTS[bit]
        return names.setdefault(bit, f"n{bit}")

    # Cells
    lines = []
    for number, (cell, entry) in enumerate(sorted(module["cells"].items()), 1):
        kind = entry["type"]
        if kind not in ports_of:
            raise NetlistError(f"cell {cell} is a {kind}, which the kit's netlist does not define")
        connections = entry["connections"]
        for pin, bits in connections.items():
            if pin not in ports_of[kind]:
                raise NetlistError(f"cell {cell} ({kind}) has no pin {pin} in the kit's netlist")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell} ({kind}) pin {pin} has {len(bits)} bits")
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(net(connections[pin][0]))
            elif entry.get("port_directions", {}).get(pin) == "output" or kind.endswith("__conb_1"):
                nodes.append(f"open{number}_{pin}")
            else:
                raise NetlistError(f"cell {cell} ({kind}) leaves its input {pin} open")
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")

    if not lines:
        raise NetlistError(f"{TOP} has no cells")
    header = [
        f"* {TOP} as sky130_fd_sc_hd cells, written by flow/logic_netlist.py from {source_note}.",
        f".subckt {TOP} " + " ".join(node_name(port) for port in PORTS) + " VDD VSS",
    ]
    return "\n".join(header + lines + [f".ends {TOP}", ""])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesizes the COIRA logic to sky130_fd_sc_hd cells and writes it "
                                                 "as a SPICE subcircuit of the kit's cells.")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--rtl", nargs="+", default=sorted(glob.glob("rtl/*.sv")))
    parser.add_argument("--liberty", default=os.path.expandvars(LIBERTY))
    parser.add_argument("--cells", default=os.path.expandvars(CELLS), help="the kit's standard-cell SPICE")
    parser.add_argument("--json", help="convert this Yosys JSON netlist instead of synthesizing")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        for path in [args.cells, *([args.json] if args.json else [args.liberty, *args.rtl])]:
            if not Path(path).is_file():
                raise NetlistError(f"{path}: missing")
        if not args.json and not args.rtl:
            raise NetlistError("no RTL given")
        if args.json:
            design = json.loads(Path(args.json).read_text())
            note = args.json
        else:
            design = synthesize(args.rtl, args.liberty, out.parent / f"{TOP}_synth")
            note = " ".join(args.rtl) + " through Yosys with " + Path(args.liberty).name
        text = convert(design, kit_ports(Path(args.cells).read_text(errors="replace")), note)
    except (NetlistError, json.JSONDecodeError, OSError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
