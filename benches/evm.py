#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "evm_bench.sv"
CHARACTERISE = ROOT / "model" / "characterise.py"

# SIGNAL
SYMBOL_RATE_HZ = 1e6
OVERSAMPLING = 10          # 10 MS/s, one sample every two 20 MHz clocks
ROLL_OFF = 0.5
SPAN_SYMBOLS = 16          # RRC length, each filter
SYMBOLS = 1000             # judged, after the transients at each end
SYMBOL_SEED = 6402         # QAM symbol sequence
FULL_CODE = 127
CODES = 128
PATH_LAG_LIMIT = 4         # samples searched between the amplitude and phase paths

CONSTELLATION = "evm_constellation.txt"


class EvmError(Exception):
    pass


# MODEL TABLE

class Table:
    def __init__(self, path, amplitude_v, phase_deg, keys):
        self.path = path
        self.amplitude_v = amplitude_v
        self.phase_deg = phase_deg
        self.keys = keys                 # the lines above the rows, as words

    @property
    def full_scale_v(self):
        return self.amplitude_v.max()

    @property
    def reference_code(self):
        return int(np.argmax(self.amplitude_v))


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise EvmError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise EvmError(f"{path}: unreadable ({error})")

    amplitude = np.full(CODES, np.nan)
    phase = np.full(CODES, np.nan)
    keys = {}
    in_rows = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not in_rows:
            if fields[0] == "code":
                in_rows = True
            else:
                keys[fields[0]] = " ".join(fields[1:])
            continue
        if len(fields) != 5:
            raise EvmError(f"{path}: line {number} has {len(fields)} fields, not 5")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise EvmError(f"{path}: line {number} is not numeric")
        if not 0 <= code < CODES:
            raise EvmError(f"{path}: line {number}: code {code} out of range")
        if not np.isnan(amplitude[code]):
            raise EvmError(f"{path}: line {number}: code {code} repeated")
        if not all(np.isfinite(values)):
            raise EvmError(f"{path}: line {number}: non-finite value")
        amplitude[code], phase[code] = values[:2]

    if not in_rows:
        raise EvmError(f"{path}: no 'code' header line")
    missing = np.nonzero(np.isnan(amplitude))[0]
    if missing.size:
        raise EvmError(f"{path}: {missing.size} of {CODES} codes missing, first {missing[0]}")
    if amplitude.max() <= 0:
        raise EvmError(f"{path}: no code has a positive amplitude")
    return Table(path, amplitude, phase, keys)


# 64-QAM WITH RRC SHAPING

def qam64(count, seed=SYMBOL_SEED):
    levels = np.arange(-7, 8, 2)
    rng = np.random.default_rng(seed)
    return levels[rng.integers(0, 8, count)] + 1j * levels[rng.integers(0, 8, count)]


def rrc(roll_off=ROLL_OFF, span=SPAN_SYMBOLS, oversampling=OVERSAMPLING):
    time = np.arange(-span * oversampling // 2, span * oversampling // 2 + 1) / oversampling
    taps = np.empty(time.size)
    for index, t in enumerate(time):
        if t == 0:
            taps[index] = 1 - roll_off + 4 * roll_off / np.pi
        elif np.isclose(abs(4 * roll_off * t), 1):
            taps[index] = roll_off / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * roll_off))
                                                  + (1 - 2 / np.pi) * np.cos(np.pi / (4 * roll_off)))
        else:
            taps[index] = ((np.sin(np.pi * t * (1 - roll_off)) + 4 * roll_off * t * np.cos(np.pi * t * (1 + roll_off)))
                           / (np.pi * t * (1 - (4 * roll_off * t) ** 2)))
    return taps / np.sqrt(np.sum(taps ** 2))


def shape(symbols, taps, oversampling=OVERSAMPLING):
    impulses = np.zeros(symbols.size * oversampling, dtype=complex)
    impulses[::oversampling] = symbols
    return np.convolve(impulses, taps)


# PREDISTORTION
# The baseband's peak is placed at the table's largest amplitude.

def uncorrected_codes(baseband, table):
    wanted = np.abs(baseband) / np.abs(baseband).max()
    return np.rint(FULL_CODE * wanted).astype(int), np.angle(baseband)


def amplitude_codes(baseband, table):
    """The amplitude inverse alone, for a PA whose phase table takes up the AM-PM."""
    wanted = table.full_scale_v * np.abs(baseband) / np.abs(baseband).max()
    codes = np.argmin(np.abs(table.amplitude_v[None, :] - wanted[:, None]), axis=1)
    return codes, np.angle(baseband)


def predistorted_codes(baseband, table):
    wanted = table.full_scale_v * np.abs(baseband) / np.abs(baseband).max()
    codes = np.argmin(np.abs(table.amplitude_v[None, :] - wanted[:, None]), axis=1)
    rotation = np.radians(table.phase_deg[codes] - table.phase_deg[table.reference_code])
    return codes, np.angle(baseband) - rotation


# MODEL RUN

def lookup_model(table):
    def run(codes, name=None):
        return table.amplitude_v[codes], table.phase_deg[codes]
    return run


def read_record(path, count):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EvmError(f"{path}: unreadable ({error})")
    if not lines or lines[0].split() != ["code", "amplitude_v", "phase_deg"]:
        raise EvmError(f"{path}: no header 'code amplitude_v phase_deg'")
    if len(lines) - 1 != count:
        raise EvmError(f"{path}: {len(lines) - 1} samples for {count} codes")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            raise EvmError(f"{path}: line {number} has {len(fields)} fields, not 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EvmError(f"{path}: line {number} has a non-numeric field")
    rows = np.array(rows)
    if not np.isfinite(rows).all():
        raise EvmError(f"{path}: non-finite value")
    return rows[:, 0].astype(int), rows[:, 1], rows[:, 2]


def run_tool(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise EvmError(f"{what}: {error}")
    if result.returncode != 0:
        raise EvmError(f"{what} failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-2000:]}")
    return result


def icarus_model(table_path, folder, words=None):
    """The model in Icarus, with the phase table loaded from words and PT_EN high if words is given."""
    folder = Path(folder)
    program = folder / ("evm_bench_words.vvp" if words else "evm_bench.vvp")
    sources = [ROOT / "model" / "coira_pa.sv", *sorted((ROOT / "rtl").glob("*.sv")), BENCH]
    loaded = [f'-Pcoira_evm_bench.WORDS="{Path(words).resolve()}"'] if words else []
    run_tool(["iverilog", "-g2012", "-s", "coira_evm_bench",
              f'-Pcoira_evm_bench.TABLE="{Path(table_path).resolve()}"', *loaded, "-o", str(program),
              *map(str, sources)], "iverilog")

    def run(codes, name):
        code_path = folder / f"evm_codes_{name}.txt"
        record_path = folder / f"evm_record_{name}.txt"
        code_path.write_text("".join(f"{code}\n" for code in codes))
        record_path.unlink(missing_ok=True)
        run_tool(["vvp", "-n", str(program), f"+codes={code_path}", f"+record={record_path}"], f"vvp ({name})")
        sent, amplitude, phase = read_record(record_path, len(codes))
        if not np.array_equal(sent, codes):
            raise EvmError(f"{record_path}: recorded codes differ from those sent")
        return amplitude, phase
    return run


# RECEIVER

def path_lag(amplitude, expected):
    # Lag of the recorded amplitude behind the codes sent, taken where the
    # two agree best, so that each amplitude meets its own commanded phase.
    usable = amplitude.size - PATH_LAG_LIMIT
    errors = [np.mean((amplitude[lag:lag + usable] - expected[:usable]) ** 2) for lag in range(PATH_LAG_LIMIT + 1)]
    return int(np.argmin(errors))


def reconstruct(amplitude, phase_deg, commanded, lag):
    amplitude = np.concatenate((amplitude[lag:], np.zeros(lag)))
    phase_deg = np.concatenate((phase_deg[lag:], np.zeros(lag)))
    return amplitude * np.exp(1j * (commanded + np.radians(phase_deg)))


def demodulate(output, symbols, taps, oversampling=OVERSAMPLING, skip=SPAN_SYMBOLS):
    # Symbol timing is searched over one symbol either side of the filters'
    # own delay. One complex gain is fitted by least squares.
    filtered = np.convolve(output, taps)
    judged = symbols[skip:symbols.size - skip]
    nominal = taps.size - 1 + skip * oversampling
    best = None
    for offset in range(nominal - oversampling, nominal + oversampling + 1):
        received = filtered[offset:offset + judged.size * oversampling:oversampling]
        if received.size != judged.size:
            continue
        gain = np.vdot(received, judged) / np.vdot(received, received)
        error = np.sum(np.abs(gain * received - judged) ** 2) / np.sum(np.abs(judged) ** 2)
        if best is None or error < best[0]:
            best = (error, gain * received, offset)
    if best is None or not np.isfinite(best[0]):
        raise EvmError("no symbol timing gives a finite error")
    return 100 * np.sqrt(best[0]), best[1], best[2] - nominal


MAPPINGS = {"predistorted": predistorted_codes, "uncorrected": uncorrected_codes}


def measure(table, model, symbol_count=SYMBOLS + 2 * SPAN_SYMBOLS, seed=SYMBOL_SEED, mappings=MAPPINGS):
    symbols = qam64(symbol_count, seed)
    taps = rrc()
    baseband = shape(symbols, taps)
    results = {}
    for name, mapping in mappings.items():
        codes, commanded = mapping(baseband, table)
        amplitude, phase_deg = model(codes, name)
        lag = path_lag(amplitude, table.amplitude_v[codes])
        evm_pct, received, timing = demodulate(reconstruct(amplitude, phase_deg, commanded, lag), symbols, taps)
        results[name] = {"evm_pct": evm_pct, "received": received, "lag": lag, "timing": timing}
    results["ideal"] = symbols[SPAN_SYMBOLS:symbols.size - SPAN_SYMBOLS]
    return results


def write_constellation(path, results):
    ideal = results["ideal"]
    columns = [ideal.real, ideal.imag]
    for name in ("predistorted", "uncorrected"):
        columns += [results[name]["received"].real, results[name]["received"].imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.6f",
               header="ideal_i ideal_q predistorted_i predistorted_q uncorrected_i uncorrected_q", comments="")


# COMMAND LINE

def characterise(folder):
    if not CHARACTERISE.exists():
        raise EvmError(f"{CHARACTERISE} does not exist, and no --table was given")
    out = Path(folder) / "characterise"
    run_tool([sys.executable, str(CHARACTERISE), "--out", str(out)], "characterisation")
    return out / "coira_pa.table"


def main(argv=None):
    parser = argparse.ArgumentParser(description="EVM of 64-QAM through the PA model in Icarus, "
                                                 "with and without static predistortion.")
    parser.add_argument("--table", help="model table; without it, model/characterise.py writes one in the folder")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if not args.out:
            raise EvmError("no run folder: give --out or set SIGNOFF_DIR")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        table_path = Path(args.table).resolve() if args.table else characterise(folder)
        table = read_table(table_path)
        model = icarus_model(table_path, folder)
        with np.errstate(all="ignore"):
            results = measure(table, model)
        figures = {"evm_pct": results["predistorted"]["evm_pct"],
                   "evm_no_predistortion_pct": results["uncorrected"]["evm_pct"]}
        for name, value in figures.items():
            if not np.isfinite(value):
                raise EvmError(f"{name} is not finite")
        write_constellation(folder / CONSTELLATION, results)
    except EvmError as error:
        print(f"evm: {error}", file=sys.stderr)
        return 1

    for name in ("predistorted", "uncorrected"):
        print(f"evm: {name}: amplitude lag {results[name]['lag']} samples, "
              f"symbol timing {results[name]['timing']:+d} samples from nominal", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
