#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Each window is 122 carrier periods, exactly one 50 ns clock period: the
# clock edges ring the supply, and only whole clock periods agree.
PERIODS = 122


class SleepError(Exception):
    pass


# RUNS
# The core with the carrier and the logic with its clock are two transients,
# run side by side. In one matrix, every time step that the carrier sets
# solved the logic's 9,000 transistors as well, and the run took some 100
# CPU-minutes at ff_hot.

def deck(name, folder, header, netlist=None):
    """The bench deck after the header, which sets the corner's vdd and vddpa, and the netlist."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SleepError("PDK_ROOT must be set")
    body = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", kit)
    if ".param vdd" in body:
        raise SleepError(f"{name} sets its own supplies, which would win over the corner's")
    title, rest = body.split("\n", 1)
    includes = f".include {header}\n" + (f".include {netlist}\n" if netlist else "")
    path = folder / name
    path.write_text(f"{title}\n{includes}.control\nset num_threads=1\n.endc\n{rest}")
    return path


def run(decks, folder):
    # The board's decks include the core through $ROOT.
    environment = dict(os.environ, ROOT=str(ROOT))
    processes = []
    for path in decks:
        log = open(folder / (path.stem + ".log"), "w")
        processes.append((path, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                                      stderr=subprocess.STDOUT, env=environment)))
    failed = []
    for path, log, process in processes:
        if process.wait() != 0:
            failed.append(path.name)
        log.close()
    if failed:
        raise SleepError("ngspice failed on " + ", ".join(failed))


# FIGURES

def figures(folder, periods=PERIODS, f0=measure.F0):
    core_path = folder / "sleep_core.txt"
    logic_path = folder / "sleep_logic.txt"
    core = measure.read(core_path, ("ivdd", "ivddpa"))
    logic = measure.read(logic_path, ("ilogic",))
    core_windows = measure.windows(core, periods, f0)
    logic_windows = measure.windows(logic, periods, f0)
    core_ua = [1e6 * measure.mean(window, window["ivdd"] + window["ivddpa"]) for window in core_windows]
    logic_ua = [1e6 * measure.mean(window, window["ilogic"]) for window in logic_windows]
    total = [core_ua[index] + logic_ua[index] for index in range(2)]
    measure.require_settled(core_path, [("total current", total[1] - total[0], max(0.05 * abs(total[1]), 0.05), "uA")])
    last = core_windows[1]
    return {
        "current_ua": total[1],
        "vdd_ua": 1e6 * measure.mean(last, last["ivdd"]) + logic_ua[1],
        "vddpa_ua": 1e6 * measure.mean(last, last["ivddpa"]),
        "logic_ua": logic_ua[1],
        "core_ua": core_ua[1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sleep current of the core and the logic at the corner.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not args.out:
            raise SleepError("no --out and no SIGNOFF_DIR")
        if not header or not netlist:
            raise SleepError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        run([deck("sleep_core.spice", folder, header, netlist), deck("sleep_logic.spice", folder, header)], folder)
        results = figures(folder)
    except (SleepError, measure.MeasureError, OSError) as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
