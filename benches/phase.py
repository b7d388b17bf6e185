#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agree  # noqa: E402
import characterise  # noqa: E402
import evm  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

F0 = measure.F0
WORDS = 16
ENTRIES = 32                    # one word for each value of CODE[6:2], interpolated at CODE[1]
BANK_RUN_WORDS = (0, 8, 15)     # the bank's delay is smooth in the word, so three runs stand for sixteen
FIRST_CODE = 16                 # the codes held to code 127's phase
TIE_DEG = 0.2                  # a higher word for code 127 must gain more than this
TRANSISTOR_CODES = (16, 64, 127)
# The transistor runs cost about 15 CPU-minutes a corner, so they are made at
# the corners of least and most phase shift that the rows hold.
TRANSISTOR_CORNERS = ("tt", "ff_hot")


class PhaseError(Exception):
    pass


# BANK DELAY

def bank_deck(folder, env, words=BANK_RUN_WORDS):
    steps = []
    for word in words:
        for line in range(WORDS - 1):
            steps.append(f"alter vph{line} dc = {env['vdd'] if line < word else 0}")
        steps += [f"tran 1p {characterise.DRIVER_PERIODS / F0:.6e} 0 5p",
                  "let source = v(rfpsrc) - v(rfnsrc)",
                  "let carp = v(xcore.carp)",
                  "let carn = v(xcore.carn)",
                  f"wrdata bank_{word:02d}.txt source carp carn",
                  "destroy all"]
    text = (ROOT / "benches" / "phase_bank.spice").read_text()
    for key, value in {"HEADER": env["header"], "NETLIST": env["netlist"], "ROOT": str(ROOT),
                       "WORDS": "\n".join(steps)}.items():
        text = text.replace(f"@{key}@", value)
    deck = folder / "phase_bank.spice"
    deck.write_text(text)
    return deck


def carrier_delay_ps(path):
    """Delay of the carrier lines' fundamental from the source's, mean of CARP and CARN, over the last period."""
    record = measure.read(path, ("source", "carp", "carn"))
    periods = characterise.DRIVER_PERIODS
    last = record.clip((periods - 1) / F0, periods / F0)
    source = measure.fourier(last, last["source"], F0)
    delays = []
    for line, sign in (("carp", 1), ("carn", -1)):
        ratio = sign * measure.fourier(last, last[line], F0) / source
        delays.append((-np.angle(ratio) / (2 * np.pi * F0)) % (1 / F0))
    return 0.5 * sum(delays) * 1e12


def bank_delays(measured):
    """Each word's added delay in ps, from the delays at the words run, by the polynomial through them."""
    words = sorted(measured)
    if len(words) < 2 or words[0] != 0 or words[-1] != WORDS - 1:
        raise PhaseError(f"the bank runs need words 0 and {WORDS - 1}, not {words}")
    delays = np.array([measured[word] for word in words]) - measured[0]
    fit = np.polyfit(words, delays, len(words) - 1)
    result = np.polyval(fit, np.arange(WORDS))
    result[0] = 0.0
    if np.any(np.diff(result) <= 0):
        raise PhaseError(f"the bank's delay does not rise with the word: {np.round(result, 3).tolist()}")
    return result


def run_bank(folder, env):
    deck = bank_deck(folder, env)
    characterise.ngspice(deck, folder)
    measured = {word: carrier_delay_ps(folder / f"bank_{word:02d}.txt") for word in BANK_RUN_WORDS}
    return measured, bank_delays(measured)


# WORDS
# As rtl/coira_phase_table.sv reads the table: entry i serves codes 4i to
# 4i+3, and codes with CODE[1] high take the mean of entries i and i+1,
# rounded half up (entry 31 alone).

def word_of(code, table):
    index = code >> 2
    if not code & 2:
        return table[index]
    return (table[index] + table[min(index + 1, ENTRIES - 1)] + 1) >> 1


def compensated(phase, delays_ps, table):
    """Each code's phase with its word applied."""
    shift = -360.0 * F0 * np.asarray(delays_ps) * 1e-12
    return np.array([phase[code] + shift[word_of(code, table)] for code in range(len(phase))])


def residual_deg(phase, first=FIRST_CODE, last=127):
    """Worst distance of codes first to last from code last's phase."""
    phase = np.asarray(phase, dtype=float)
    return float(max(abs(measure.wrap_degrees(phase[code] - phase[last])) for code in range(first, last + 1)))


def choose_words(phase, delays_ps, top=None):
    """The table whose worst phase error over codes 16 to 127, against code 127, is smallest.

    Each entry's codes depend on that entry and the next one, so the table is
    found from entry 31 down, keeping for each word of an entry the least
    worst error of the entries above it. Every word of entry 31 (codes 124
    to 127) is tried as the reference, and a higher one is kept only if it
    gains more than TIE_DEG, since it spends the bank's range. The entries
    below code 16 follow the same rule over codes 1 to 15 once the rest is
    fixed.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (128,):
        raise PhaseError("need the phase of 128 codes")
    shift = -360.0 * F0 * np.asarray(delays_ps) * 1e-12
    words = range(WORDS)
    first_entry = FIRST_CODE >> 2

    def local(index, word, above, target, codes_from):
        errors = []
        for code in range(max(4 * index, codes_from), 4 * index + 4):
            value = word if not code & 2 else (word + above + 1) >> 1
            errors.append(abs(measure.wrap_degrees(phase[code] + shift[value] - target)))
        return max(errors) if errors else 0.0

    best = None
    for top in (words if top is None else [top]):
        target = phase[127] + shift[top]
        cost = {top: local(ENTRIES - 1, top, top, target, FIRST_CODE)}
        choice = {}
        for index in range(ENTRIES - 2, first_entry - 1, -1):
            new_cost = {}
            for word in words:
                options = [(max(local(index, word, above, target, FIRST_CODE), cost[above]), above)
                           for above in cost]
                new_cost[word], choice[index, word] = min(options)
            cost = new_cost
        worst, word = min((value, key) for key, value in cost.items())
        if best is None or worst < best[0] - TIE_DEG:
            table = [0] * ENTRIES
            table[first_entry] = word
            for index in range(first_entry, ENTRIES - 1):
                table[index + 1] = choice[index, table[index]]
            for index in range(first_entry - 1, -1, -1):
                table[index] = min(words, key=lambda value: local(index, value, table[index + 1], target, 1))
            best = (worst, table)
    return best[1]


def write_words(path, table):
    """One hex word a line, entry 0 first, for $readmemh."""
    path.write_text("".join(f"{word:x}\n" for word in table))


def banked_table(table, delays_ps, path, phase=None):
    """A copy of the model's table with the bank's delay at each word, and each code's phase if given."""
    text = Path(table).read_text()
    line = "bank_delay_ps " + " ".join(f"{delay:.4f}" for delay in delays_ps)
    lines = text.splitlines()
    at = next((index for index, row in enumerate(lines) if row.startswith("code ")), None)
    if at is None:
        raise PhaseError(f"{table}: no code line")
    rows = lines[at + 1:]
    if phase is not None:
        rows = []
        for row in lines[at + 1:]:
            fields = row.split()
            if fields:
                fields[2] = f"{phase[int(fields[0])]:.4f}"
            rows.append(" ".join(fields))
    path.write_text("\n".join(lines[:at] + [line, lines[at]] + rows) + "\n")
    return path


# CORRECTION FROM THE TRANSISTORS
# The model's phase is 2 to 3 degrees off at codes 64 and 127 at tt and
# ff_hot (doc/model.md, section Agreement at every corner). Where the bench
# runs transistors, it takes each code's phase against code 127 with the
# model's words, and bends the model's curve by the error at codes 16 and 64,
# linearly in the code, to none at code 127 and held below code 16.

def correction(errors):
    """Degrees to add to each code's phase, from the errors at the codes run."""
    codes = sorted(errors) + [127]
    return np.interp(np.arange(128), codes, [errors[code] for code in sorted(errors)] + [0.0])


def residuals(transistors, codes=(16, 64)):
    return {code: measure.wrap_degrees(transistors[code][1] - transistors[127][1]) for code in codes}


# TRANSISTORS WITH THE TABLE

def logic_with_table(words, folder):
    """The logic compiled for d_cosim with its table preloaded from the words file."""
    executable = folder / "phase_logic.vvp"
    sources = [*sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")), str(ROOT / "benches" / "phase_logic.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "coira_logic_loaded",
                                  f"-Pcoira_logic_loaded.WORDS=\"{words}\"", "-o", str(executable), *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise PhaseError(f"iverilog failed:\n{compile_run.stderr}")
    return executable


def compensation_on(executable):
    """Edits agree.spice and its logic for a run with PT_EN high and the table loaded."""
    logic = "/build/logic/coira_logic.vvp"
    enable = "CODE6 PTOFF PTOFF PTOFF"

    def edit(name, text):
        if name == "agree.spice":
            if text.count(enable) != 1:
                raise PhaseError("benches/agree.spice has no single PT_EN connection to set")
            text = text.replace(enable, "CODE6 PTON PTOFF PTOFF")
            text = text.replace("VPTOFF PTOFF VSS 0", "VPTON PTON VSS {vdd}\nVPTOFF PTOFF VSS 0")
        elif name == "coira_logic_cosim.spice":
            if text.count(logic) != 1:
                raise PhaseError("the logic's cosim deck names no single compiled logic")
            text = text.replace(str(ROOT) + logic, str(executable))
        return text
    return edit


def check_word(log, word):
    """The logic's log must show the table loaded and the code's word last on the bank's lines."""
    text = Path(log).read_text(errors="replace")
    if "phase table loaded" not in text:
        raise PhaseError(f"{log}: the table was never loaded")
    words = [int(found) for found in re.findall(r"^phase word (\d+) at", text, re.MULTILINE)]
    if not words or words[-1] != word:
        raise PhaseError(f"{log}: the bank's last word is {words[-1] if words else 'never set'}, not {word}")


def transistor_pass(folder, words, codes):
    """The whole circuit at the codes, at once, with the table loaded and PT_EN high."""
    folder.mkdir(parents=True, exist_ok=True)
    words_file = folder / "phase_words.hex"
    write_words(words_file, words)
    executable = logic_with_table(words_file.resolve(), folder)
    # The codes run side by side, one thread each, so that the corner's
    # transistor runs take the time of one.
    results = agree.whole_circuit(folder, codes, edit=compensation_on(executable), parallel=len(codes))
    for code in codes:
        check_word(folder / f"code_{code:03d}" / "phase_logic.txt", word_of(code, words))
    return results


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase table at the corner, from the model and the bank's delay.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--table", help="a model table already made at this corner (for a rerun)")
    args = parser.parse_args(argv)
    if not args.out:
        print("phase: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        env = characterise.environment()
        table = model_bench.model_table(args.table, folder)
        measured, delays = run_bank(folder, env)
        base = np.array(table_rows(table))
        curve = base[:, 1]
        words = choose_words(curve, delays)
        first = None
        if env["corner"] in TRANSISTOR_CORNERS:
            first = transistor_pass(folder / "first", words, TRANSISTOR_CODES)
            predicted = compensated(curve, delays, words)
            errors = {code: value - measure.wrap_degrees(predicted[code] - predicted[127])
                      for code, value in residuals(first).items()}
            curve = curve + correction(errors)
            final_words = choose_words(curve, delays, top=words[-1])
            rerun = tuple(code for code in (16, 64) if word_of(code, final_words) != word_of(code, words))
            second = transistor_pass(folder / "second", final_words, rerun) if rerun else {}
            transistors = {code: second.get(code, first[code]) for code in TRANSISTOR_CODES}
            words = final_words
        words_file = folder / "phase_words.hex"
        write_words(words_file, words)
        banked = banked_table(table, delays, folder / "coira_pa_banked.table", curve)
        rows = model_bench.run_model(banked.resolve(), folder, words_file.resolve())
        expected = compensated(curve, delays, words)
        if np.max(np.abs(rows[1:, 1] - expected[1:])) > 0.01:
            raise PhaseError("the model's phase with its table loaded is not the words' phase")
        # 64-QAM with the table on and the amplitude inverse alone, beside
        # the full predistortion with the table off
        evm_table = evm.read_table(table)
        with np.errstate(all="ignore"):
            table_on = evm.measure(evm_table, evm.icarus_model(banked, folder, words_file),
                                   mappings={"amplitude_only": evm.amplitude_codes})
            table_off = evm.measure(evm_table, evm.icarus_model(table, folder),
                                    mappings={"predistorted": evm.predistorted_codes})
        evm_figures = {"evm_table_on_pct": table_on["amplitude_only"]["evm_pct"],
                       "evm_predistorted_pct": table_off["predistorted"]["evm_pct"]}
        if not all(np.isfinite(value) for value in evm_figures.values()):
            raise PhaseError("an EVM is not finite")
    except (PhaseError, agree.AgreeError, evm.EvmError, model_bench.BenchError, characterise.CharacteriseError,
            measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1

    with open(folder / "phase_table.txt", "w") as handle:
        handle.write(f"# Phase words at {env['corner']}, written by benches/phase.py\n")
        handle.write("entry codes word\n")
        for index, word in enumerate(words):
            handle.write(f"{index} {4 * index}-{4 * index + 3} {word}\n")
    for word in BANK_RUN_WORDS:
        print(f"bank_delay_{word}_ps = {measured[word]:.3f}")
    print(f"bank_range_ps = {delays[-1]:.3f}")
    print(f"model_shift_off_deg = {residual_deg(base[:, 1]):.3f}")
    print(f"model_residual_deg = {residual_deg(rows[:, 1]):.3f}")
    print(f"word_127 = {words[-1]}")
    print(f"word_16 = {word_of(16, words)}")
    for name, value in evm_figures.items():
        print(f"{name} = {value:.4f}")
    if first is not None:
        for code, value in errors.items():
            print(f"model_correction_{code}_deg = {value:.3f}")
        print(f"first_pass_residual_deg = {max(abs(value) for value in residuals(first).values()):.3f}")
        for code in TRANSISTOR_CODES:
            print(f"transistor_phase_{code}_deg = {transistors[code][1]:.3f}")
            print(f"transistor_amplitude_{code}_v = {transistors[code][0]:.5f}")
        print(f"residual_deg = {max(abs(value) for value in residuals(transistors).values()):.3f}")
    return 0


def table_rows(table):
    """Amplitude and phase of each code from a model table."""
    rows = {}
    in_rows = False
    for line in Path(table).read_text().splitlines():
        if line.startswith("code "):
            in_rows = True
            continue
        if in_rows and line.strip():
            fields = line.split()
            rows[int(fields[0])] = (float(fields[1]), float(fields[2]))
    if sorted(rows) != list(range(128)):
        raise PhaseError(f"{table}: {len(rows)} of 128 codes")
    return [rows[code] for code in range(128)]


if __name__ == "__main__":
    sys.exit(main())
