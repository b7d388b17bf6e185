import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
EVM = ROOT / "benches" / "evm.py"
LINEAR_TABLE = ROOT / "tests" / "cases" / "model_table_linear.table"

spec = importlib.util.spec_from_file_location("evm", EVM)
evm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(evm)

FULL_SCALE_V = 3.8
NOISE_SEED = 2441
CONSTANTS = ["vcas_v 1.6", "precharge_tau_ns 5.0", "wake_tau_ns 30.0", "sleep_tau_ns 10.0",
             "ivdd_sleep_ua 0.1", "ivddpa_sleep_ua 0.05"]


# TABLES AND STAND-IN MODELS

def write_table(path, amplitude, phase, rows=None):
    lines = ["corner none", *CONSTANTS, "code amplitude_v phase_deg ivddpa_ma ivdd_ma"]
    lines += rows if rows is not None else [f"{code} {amplitude[code]:.6f} {phase[code]:.4f} 1.0 10.0" for code in range(128)]
    path.write_text("\n".join(lines) + "\n")
    return path


def table_of(tmp_path, amplitude, phase):
    return evm.read_table(write_table(tmp_path / "model.table", amplitude, phase))


def linear_amplitude():
    return FULL_SCALE_V * np.arange(128) / 127


def with_phase_noise(table, sigma_deg):
    rng = np.random.default_rng(NOISE_SEED)

    def run(codes, name=None):
        return table.amplitude_v[codes], table.phase_deg[codes] + rng.normal(0, sigma_deg, codes.size)
    return run


def delayed(model, lag):
    def run(codes, name=None):
        amplitude, phase = model(codes)
        return (np.concatenate((np.zeros(lag), amplitude))[:codes.size],
                np.concatenate((np.zeros(lag), phase))[:codes.size])
    return run


def quantisation_floor_pct():
    # Uniform error of one code step along the radius, white at the sample
    # rate, of which the matched filter keeps one part in OVERSAMPLING. The
    # filters' own floor adds in quadrature.
    taps = evm.rrc()
    symbols = evm.qam64(evm.SYMBOLS + 2 * evm.SPAN_SYMBOLS)
    baseband = evm.shape(symbols, taps)
    core = baseband[taps.size:-taps.size]
    step = np.abs(baseband).max() / 127
    quantisation = step / np.sqrt(12) / np.sqrt(np.mean(np.abs(core) ** 2)) / np.sqrt(evm.OVERSAMPLING)
    filters, _, _ = evm.demodulate(baseband, symbols, taps)
    return np.hypot(100 * quantisation, filters)


# KNOWN ANSWERS

def test_shaped_baseband_alone_is_clean():
    taps = evm.rrc()
    symbols = evm.qam64(evm.SYMBOLS + 2 * evm.SPAN_SYMBOLS)
    evm_pct, received, timing = evm.demodulate(evm.shape(symbols, taps), symbols, taps)
    assert evm_pct < 0.05
    assert timing == 0
    assert received.size == evm.SYMBOLS


def test_linear_table_sits_at_the_quantisation_floor(tmp_path):
    table = table_of(tmp_path, linear_amplitude(), np.full(128, 40.0))
    floor = quantisation_floor_pct()
    assert 0.1 < floor < 0.3
    results = evm.measure(table, evm.lookup_model(table))
    for name in ("predistorted", "uncorrected"):
        assert 0.8 * floor < results[name]["evm_pct"] < 1.25 * floor, name


def test_phase_noise_of_known_size(tmp_path):
    # Phase noise of sigma rad per sample, white, leaves sigma / sqrt(10)
    # after the matched filter: 0.1 rad gives 3.16%.
    table = table_of(tmp_path, linear_amplitude(), np.full(128, -20.0))
    sigma = 0.1
    results = evm.measure(table, with_phase_noise(table, np.degrees(sigma)))
    expected = np.hypot(100 * sigma / np.sqrt(evm.OVERSAMPLING), quantisation_floor_pct())
    for name in ("predistorted", "uncorrected"):
        assert results[name]["evm_pct"] == pytest.approx(expected, rel=0.1), name


def test_fixed_phase_is_taken_by_the_gain(tmp_path):
    for phase in (0.0, 75.0, -150.0):
        table = table_of(tmp_path, linear_amplitude(), np.full(128, phase))
        results = evm.measure(table, evm.lookup_model(table))
        assert results["predistorted"]["evm_pct"] < 1.25 * quantisation_floor_pct()


def test_predistortion_removes_am_pm(tmp_path):
    # 15 degrees more phase at full scale than at zero, in the square of the
    # amplitude. A pre-rotation of the wrong sign would double the error.
    amplitude = linear_amplitude()
    table = table_of(tmp_path, amplitude, 30.0 + 15.0 * (amplitude / FULL_SCALE_V) ** 2)
    results = evm.measure(table, evm.lookup_model(table))
    assert results["uncorrected"]["evm_pct"] > 3.0
    assert results["predistorted"]["evm_pct"] < 1.25 * quantisation_floor_pct()

    opposite = table_of(tmp_path, amplitude, 30.0 - 15.0 * (amplitude / FULL_SCALE_V) ** 2)
    reversed_results = evm.measure(opposite, evm.lookup_model(opposite))
    assert reversed_results["uncorrected"]["evm_pct"] == pytest.approx(results["uncorrected"]["evm_pct"], rel=0.05)
    assert reversed_results["predistorted"]["evm_pct"] < 1.25 * quantisation_floor_pct()


def test_predistortion_inverts_compression(tmp_path):
    # Amplitude compressed as sin(pi/2 x): the plain mapping is well off, the
    # inverse lands within a few code steps of the linear case.
    fraction = np.arange(128) / 127
    table = table_of(tmp_path, FULL_SCALE_V * np.sin(np.pi / 2 * fraction), np.zeros(128))
    results = evm.measure(table, evm.lookup_model(table))
    assert results["uncorrected"]["evm_pct"] > 5.0
    assert results["predistorted"]["evm_pct"] < 2 * quantisation_floor_pct()


def test_full_scale_is_the_largest_amplitude(tmp_path):
    # The last codes fall back below code 120, so the table's largest
    # amplitude, not code 127, is full scale and the phase reference.
    amplitude = linear_amplitude()
    amplitude[121:] = amplitude[120] - 0.01 * np.arange(1, 8)
    phase = np.where(np.arange(128) > 120, 90.0, 10.0 + 0.1 * np.arange(128))
    table = table_of(tmp_path, amplitude, phase)
    assert table.reference_code == 120
    codes, commanded = evm.predistorted_codes(np.array([1.0, 0.5j]), table)
    assert codes.tolist() == [120, 60]
    assert np.allclose(commanded, [0.0, np.pi / 2 + np.radians(6.0)])


def test_uncorrected_mapping_is_plain_rounding(tmp_path):
    table = table_of(tmp_path, linear_amplitude() ** 2, np.arange(128.0))
    codes, commanded = evm.uncorrected_codes(np.array([-2.0, 0.5j, 0.25]), table)
    assert codes.tolist() == [127, 32, 16]
    assert np.allclose(commanded, [np.pi, np.pi / 2, 0.0])


# DELAYS

@pytest.mark.parametrize("amplitude_lag", [0, 1, 3])
def test_lag_between_paths_is_found(tmp_path, amplitude_lag):
    amplitude = linear_amplitude()
    table = table_of(tmp_path, amplitude, 30.0 + 15.0 * (amplitude / FULL_SCALE_V) ** 2)
    base = evm.measure(table, evm.lookup_model(table))
    results = evm.measure(table, delayed(evm.lookup_model(table), amplitude_lag))
    for name in ("predistorted", "uncorrected"):
        assert results[name]["lag"] == amplitude_lag
        assert results[name]["evm_pct"] == pytest.approx(base[name]["evm_pct"], rel=0.05)


@pytest.mark.parametrize("output_lag", [-4, 0, 6])
def test_symbol_timing_is_found(tmp_path, output_lag):
    table = table_of(tmp_path, linear_amplitude(), np.full(128, 40.0))
    taps = evm.rrc()
    symbols = evm.qam64(evm.SYMBOLS + 2 * evm.SPAN_SYMBOLS)
    output = np.roll(evm.shape(symbols, taps), output_lag)
    evm_pct, _, timing = evm.demodulate(output, symbols, taps)
    assert timing == output_lag
    assert evm_pct < 0.1


# BAD INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(evm.EvmError, match="missing"):
        evm.read_table(tmp_path / "absent.table")


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "1 of 128 codes missing"),
    (lambda rows: rows[:5] + ["5 0.5 abc 1.0 10.0"] + rows[6:], "not numeric"),
    (lambda rows: rows[:5] + ["5 0.5 12.0 1.0"] + rows[6:], "4 fields"),
    (lambda rows: rows[:5] + ["4 0.5 12.0 1.0 10.0"] + rows[6:], "repeated"),
    (lambda rows: rows[:5] + ["5 nan 12.0 1.0 10.0"] + rows[6:], "non-finite"),
    (lambda rows: rows + ["128 0.5 12.0 1.0 10.0"], "out of range"),
])
def test_garbled_table_fails(tmp_path, change, message):
    rows = [f"{code} {code / 10:.6f} 12.0 1.0 10.0" for code in range(128)]
    path = write_table(tmp_path / "garbled.table", None, None, rows=change(rows))
    with pytest.raises(evm.EvmError, match=message):
        evm.read_table(path)


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "headless.table"
    path.write_text("".join(f"{code} {code / 10:.6f} 12.0 1.0 10.0\n" for code in range(128)))
    with pytest.raises(evm.EvmError, match="no 'code' header"):
        evm.read_table(path)


@pytest.mark.parametrize("text, message", [
    ("code amplitude_v phase_deg\n1 0.1 2.0\n", "1 samples for 2 codes"),
    ("code amplitude_v phase_deg\n1 0.1 2.0\n2 x 2.0\n", "line 3 has a non-numeric"),
    ("code amplitude_v phase_deg\n1 0.1 2.0\n2 0.2\n", "line 3 has 2 fields"),
    ("1 0.1 2.0\n2 0.2 2.0\n", "no header"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(evm.EvmError, match=message):
        evm.read_record(path, 2)


# COMMAND LINE, THROUGH ICARUS

def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, str(EVM), *map(str, arguments)], capture_output=True, text=True, cwd=cwd)


def test_icarus_run_matches_the_table(tmp_path):
    result = run("--table", LINEAR_TABLE, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"evm_pct", "evm_no_predistortion_pct"}

    table = evm.read_table(LINEAR_TABLE)
    expected = evm.measure(table, evm.lookup_model(table))
    assert float(figures["evm_pct"]) == pytest.approx(expected["predistorted"]["evm_pct"], abs=2e-4)
    assert float(figures["evm_no_predistortion_pct"]) == pytest.approx(expected["uncorrected"]["evm_pct"], abs=2e-4)
    constellation = np.loadtxt(tmp_path / evm.CONSTELLATION, skiprows=1)
    assert constellation.shape == (evm.SYMBOLS, 6)


def test_icarus_rejects_a_code_out_of_range(tmp_path):
    model = evm.icarus_model(LINEAR_TABLE, tmp_path)
    with pytest.raises(evm.EvmError, match="out of range"):
        model(np.array([3, 200, 5]), "range")


def test_command_with_garbled_table_prints_no_figure(tmp_path):
    rows = [f"{code} 0.1 12.0 1.0 10.0" for code in range(100)]
    result = run("--table", write_table(tmp_path / "short.table", None, None, rows=rows), "--out", tmp_path)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "28 of 128 codes missing" in result.stderr


def test_command_without_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(EVM), "--table", str(LINEAR_TABLE)], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode == 1
    assert "no run folder" in result.stderr


def test_amplitude_codes_invert_the_amplitude_and_leave_the_phase():
    amplitude = np.linspace(0.0, 2.0, evm.CODES) ** 0.8
    phase = np.linspace(0.0, -12.0, evm.CODES)
    table = evm.Table(Path("table"), amplitude, phase, [])
    baseband = np.array([2.0 * np.exp(1j * 0.3), 1.0 * np.exp(-1j * 1.2)])
    codes, commanded = evm.amplitude_codes(baseband, table)
    assert codes[0] == 127
    assert table.amplitude_v[codes[1]] == pytest.approx(table.full_scale_v / 2, rel=0.02)
    assert commanded == pytest.approx(np.angle(baseband))
    # the full predistortion turns the same codes by their phase
    _, rotated = evm.predistorted_codes(baseband, table)
    assert rotated[1] - commanded[1] == pytest.approx(-np.radians(phase[codes[1]] - phase[127]))
