import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", MEASURE)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

F0 = measure.F0
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
VDD = 1.8
VDDPA = 1.5
VCAS = 0.6
EDGE = 30e-12
CARRIER_CENTER = PERIOD / 4 + EDGE / 2  # middle of the high half period
PA_RECORD_PERIODS = 40
STARTUP_PERIODS = 4  # spikes go here, ahead of every window
SAMPLING_SEED = 2440

PA_FIGURES = [
    "pout_dbm", "drain_eff_pct", "total_eff_pct", "phase_shift_deg", "supply_mw", "vddpa_mw", "vdd_mw", "step_db",
    "drain_min_v", "even_2f0_v", "vcas_ripple_pct", "vcas_drift_pct", "vdd_ripple_mv", "switch_drain_max_v",
    "drain_max_v", "vdd_die_max_v", "subharmonic_dbc", "h2_dbc", "h3_dbc",
]


# SYNTHETIC RECORDS

def sample_times(stop, shortest, longest, breakpoints=()):
    rng = np.random.default_rng(SAMPLING_SEED)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps), breakpoints))
    return np.unique(time[time <= stop])


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def carrier(time, period=PERIOD):
    phase = time % period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - period / 2) / EDGE, 0, 1)
    return VDD * (rise - fall)


def write_pa(directory, code, amplitude=1.25, phase_deg=30.0, growth=0.0, swing=(0.9, 0.9), even=0.0,
             vcas_ripple=0.0, vcas_slope=0.0, ivddpa=0.03, ivdd=0.002, switch=(1.2, 1.3), periods=PA_RECORD_PERIODS,
             harmonics=(0.0, 0.0), vdd_ripple=0.0, spikes=None, subharmonic=(0, 0.0), f0=F0):
    period = 1 / f0
    time = sample_times(periods * period, 0.5e-12, 3e-12)
    cycles = time / period
    angle = 2 * np.pi * f0 * (time - (period / 4 + EDGE / 2))
    constant = np.ones_like(time)
    # subharmonic: (k, amplitude) of a tone at k f0/8, on the load and in
    # antiphase on the drains
    order, level = subharmonic
    tone = level * np.cos(order / 8 * angle + 0.3)

    # extra column first, the rest in reverse order
    columns = {
        "time": time,
        "extra": np.sin(3 * angle),
        "vdd_die": VDD - 0.05 + vdd_ripple / 2 * np.sin(2 * angle),
        "vdd_v": VDD * constant,
        "vddpa_v": VDDPA * constant,
        "ivdd": ivdd * constant,
        "ivddpa": ivddpa * constant,
        "vcas": VCAS * (1 + vcas_slope * cycles + vcas_ripple * np.sin(angle)),
        "drainn": VDDPA - swing[1] * np.cos(angle) + even * np.cos(2 * angle) - tone,
        "drainp": VDDPA + swing[0] * np.cos(angle) + even * np.cos(2 * angle) + tone,
        "carrier": carrier(time, period),
        "out": amplitude * (1 + growth * cycles) * (np.cos(angle + np.radians(phase_deg))
                                                    + harmonics[0] * np.cos(2 * angle + 1.0)
                                                    + harmonics[1] * np.sin(3 * angle + 0.5)) + tone,
    }
    for index, level in enumerate(switch):
        columns[f"swdrain{index}"] = level * constant
    # spikes: {column: peak}, one sample each, ahead of every window
    for name, peak in (spikes or {}).items():
        startup = np.nonzero(cycles < STARTUP_PERIODS)[0]
        columns[name] = columns[name].copy()
        columns[name][startup[len(startup) // 2]] = peak
    write_wrdata(directory / f"pa_code{code}.txt", columns)


def write_wake(directory, tau, t_en=0.2e-6, stop=5e-6):
    time = sample_times(stop, 1e-9, 20e-9, breakpoints=(t_en - 0.5e-9, t_en, t_en + 0.5e-9))
    en = VDD * np.clip((time - t_en) / 1e-9 + 0.5, 0, 1)
    if tau:
        vcas = VCAS * (1 - np.exp(-np.clip(time - t_en, 0, None) / tau))
    else:
        vcas = VCAS * (time >= t_en / 2)
    write_wrdata(directory / "wake.txt", {"time": time, "en": en, "vcas": vcas})


def constant(value):
    return lambda time: np.full_like(time, value)


def run(*arguments, signoff_dir=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# PA FIGURES

@pytest.mark.parametrize("phase_deg", [30.0, -30.0, 150.0])
def test_known_sine_gives_power_and_phase(tmp_path, phase_deg):
    write_pa(tmp_path, 127, amplitude=1.25, phase_deg=phase_deg)
    code = measure.pa_code(tmp_path / "pa_code127.txt", measure.PA_PERIODS, F0, measure.LOAD)
    assert measure.dbm(code["pout_w"]) == pytest.approx(10 * np.log10(1.25**2 / 100 / 1e-3), abs=0.01)
    assert code["phase_deg"] == pytest.approx(phase_deg, abs=0.1)


def test_efficiency_supply_and_even_harmonic(tmp_path):
    write_pa(tmp_path, 127, amplitude=1.25, ivddpa=0.04, ivdd=0.002, even=0.12)
    write_pa(tmp_path, 16, amplitude=0.5)
    figures = measure.measure_pa(tmp_path)
    pout = 1.25**2 / 100
    assert figures["drain_eff_pct"] == pytest.approx(100 * pout / (VDDPA * 0.04), rel=1e-3)
    assert figures["vddpa_mw"] == pytest.approx(1e3 * VDDPA * 0.04, rel=1e-6)
    assert figures["vdd_mw"] == pytest.approx(1e3 * VDD * 0.002, rel=1e-6)
    assert figures["supply_mw"] == pytest.approx(1e3 * (VDDPA * 0.04 + VDD * 0.002), rel=1e-6)
    assert figures["total_eff_pct"] == pytest.approx(100 * pout / (VDDPA * 0.04 + VDD * 0.002), rel=1e-3)
    assert figures["even_2f0_v"] == pytest.approx(0.12, abs=1e-3)


@pytest.mark.parametrize("harmonics", [(0.1, 0.03), (0.03, 0.1)])
def test_harmonics_of_full_code(tmp_path, harmonics):
    write_pa(tmp_path, 127, harmonics=harmonics)
    write_pa(tmp_path, 16, amplitude=0.5, harmonics=(0.3, 0.3))
    figures = measure.measure_pa(tmp_path)
    assert figures["h2_dbc"] == pytest.approx(20 * np.log10(harmonics[0]), abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(20 * np.log10(harmonics[1]), abs=0.05)


@pytest.mark.parametrize("phase_full, phase_step", [(30.0, 37.0), (30.0, 23.0), (175.0, -178.0), (-178.0, 175.0)])
def test_step_and_phase_shift(tmp_path, phase_full, phase_step):
    write_pa(tmp_path, 127, amplitude=1.25, phase_deg=phase_full)
    write_pa(tmp_path, 16, amplitude=0.5, phase_deg=phase_step)
    figures = measure.measure_pa(tmp_path)
    assert figures["step_db"] == pytest.approx(20 * np.log10(2.5), abs=0.01)
    assert figures["phase_shift_deg"] == pytest.approx(7.0, abs=0.1)


# WORST OF SEVERAL

@pytest.mark.parametrize("swing", [(0.9, 1.2), (1.2, 0.9)])
def test_drain_min_takes_lower_drain(tmp_path, swing):
    write_pa(tmp_path, 127, swing=swing)
    write_pa(tmp_path, 16)
    assert measure.measure_pa(tmp_path)["drain_min_v"] == pytest.approx(VDDPA - 1.2, abs=1e-3)


@pytest.mark.parametrize("ripples", [(0.002, 0.005), (0.005, 0.002)])
def test_vcas_ripple_takes_worse_code(tmp_path, ripples):
    write_pa(tmp_path, 127, vcas_ripple=ripples[0])
    write_pa(tmp_path, 16, vcas_ripple=ripples[1])
    assert measure.measure_pa(tmp_path)["vcas_ripple_pct"] == pytest.approx(100 * 2 * 0.005, rel=1e-3)


@pytest.mark.parametrize("ripples", [(0.03, 0.012), (0.012, 0.03)])
def test_vdd_ripple_takes_worse_code(tmp_path, ripples):
    write_pa(tmp_path, 127, vdd_ripple=ripples[0])
    write_pa(tmp_path, 16, vdd_ripple=ripples[1])
    assert measure.measure_pa(tmp_path)["vdd_ripple_mv"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("slopes", [(2e-5, -8e-5), (-8e-5, 2e-5)])
def test_vcas_drift_takes_worse_code(tmp_path, slopes):
    write_pa(tmp_path, 127, vcas_slope=slopes[0])
    write_pa(tmp_path, 16, vcas_slope=slopes[1])
    drift = 100 * 8e-5 * measure.PA_PERIODS
    assert measure.measure_pa(tmp_path)["vcas_drift_pct"] == pytest.approx(drift, rel=1e-2)


@pytest.mark.parametrize("switch_full, switch_step", [((1.2, 1.4), (1.6, 1.1)), ((1.6, 1.1), (1.2, 1.4)),
                                                      ((1.1, 1.6), (1.4, 1.2)), ((1.4, 1.2), (1.1, 1.6))])
def test_switch_drain_takes_highest_column_and_file(tmp_path, switch_full, switch_step):
    write_pa(tmp_path, 127, switch=switch_full)
    write_pa(tmp_path, 16, switch=switch_step)
    assert measure.measure_pa(tmp_path)["switch_drain_max_v"] == pytest.approx(1.6, abs=1e-9)


# STRESS OVER THE WHOLE RECORD

@pytest.mark.parametrize("coded", [127, 16])
def test_spikes_before_the_windows_set_the_maxima(tmp_path, coded):
    spikes = {"swdrain1": 1.75, "drainp": 5.3, "vdd_die": 2.03}
    for code in (127, 16):
        write_pa(tmp_path, code, amplitude=1.25 if code == 127 else 0.5, spikes=spikes if code == coded else None)
    figures = measure.measure_pa(tmp_path)
    assert figures["switch_drain_max_v"] == pytest.approx(1.75, abs=1e-9)
    assert figures["drain_max_v"] == pytest.approx(5.3, abs=1e-9)
    assert figures["vdd_die_max_v"] == pytest.approx(2.03, abs=1e-9)
    assert figures["vdd_ripple_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("swing", [(0.9, 1.3), (1.3, 0.9)])
def test_drain_max_takes_higher_drain(tmp_path, swing):
    write_pa(tmp_path, 127, swing=swing)
    write_pa(tmp_path, 16, amplitude=0.5)
    assert measure.measure_pa(tmp_path)["drain_max_v"] == pytest.approx(VDDPA + 1.3, abs=2e-3)


# SUBHARMONICS

def test_clean_record_passes_with_no_subharmonic(tmp_path):
    write_pa(tmp_path, 127)
    write_pa(tmp_path, 16, amplitude=0.5)
    assert measure.measure_pa(tmp_path)["subharmonic_dbc"] < -100


@pytest.mark.parametrize("order", [1, 2, 3, 4, 9])
def test_small_subharmonic_is_measured(tmp_path, order):
    write_pa(tmp_path, 127, amplitude=1.25, swing=(1.25, 1.25), subharmonic=(order, 0.002))
    write_pa(tmp_path, 16, amplitude=0.5, swing=(0.5, 0.5))
    expected = 20 * np.log10(0.002 / 1.25)
    assert measure.measure_pa(tmp_path)["subharmonic_dbc"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("code", [127, 16])
def test_divide_by_two_record_is_refused(tmp_path, code):
    for written in (127, 16):
        amplitude = 1.25 if written == 127 else 0.5
        write_pa(tmp_path, written, amplitude=amplitude, swing=(amplitude, amplitude),
                 subharmonic=(4, 0.4 * amplitude) if written == code else (0, 0.0))
    result = run("pa", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"pa_code{code}.txt" in result.stderr and "subharmonic at -8.0 dBc" in result.stderr


# COMMAND LINE

def test_command_line_prints_every_figure(tmp_path):
    write_pa(tmp_path, 127)
    write_pa(tmp_path, 16, amplitude=0.5)
    for result in (run("pa", tmp_path), run("pa", signoff_dir=tmp_path)):
        assert result.returncode == 0, result.stderr
        figures = parse(result.stdout)
        assert list(figures) == PA_FIGURES
        assert figures["step_db"] == pytest.approx(20 * np.log10(2.5), abs=0.01)


def test_band_edge_carrier_from_the_environment(tmp_path):
    band_edge = 2.4835e9
    write_pa(tmp_path, 127, amplitude=1.25, phase_deg=20.0, f0=band_edge)
    write_pa(tmp_path, 16, amplitude=0.5, phase_deg=24.0, f0=band_edge)
    environment = {"SIGNOFF_F0": str(band_edge)}
    result = subprocess.run([sys.executable, str(MEASURE), "pa", str(tmp_path)], capture_output=True, text=True,
                            env={**os.environ, **environment}, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(1.25**2 / 100 / 1e-3), abs=0.01)
    assert figures["phase_shift_deg"] == pytest.approx(4.0, abs=0.1)
    # measured at the centre frequency instead, the same record is off
    centre = run("pa", tmp_path)
    assert centre.returncode != 0 or abs(parse(centre.stdout)["pout_dbm"] - figures["pout_dbm"]) > 0.1


def test_no_directory_fails():
    result = run("pa")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def copy_case(name):
    return lambda directory: shutil.copy(CASES / name, directory / "pa_code127.txt")


BROKEN_PA = {
    "missing": (lambda directory: None, "missing"),
    "empty": (lambda directory: (directory / "pa_code127.txt").write_text(""), "empty"),
    "non_numeric": (copy_case("pa_non_numeric.txt"), "line 4 has a non-numeric field"),
    "ragged": (copy_case("pa_ragged.txt"), "line 4 has 9 fields"),
    "missing_column": (copy_case("pa_missing_column.txt"), "no column 'vcas'"),
    "growing": (lambda directory: write_pa(directory, 127, growth=0.003), "not settled"),
    "drifting": (lambda directory: write_pa(directory, 127, vcas_slope=5e-4), "not settled"),
    "short": (lambda directory: write_pa(directory, 127, periods=12), "shorter than two windows"),
    "flat_drains": (lambda directory: write_pa(directory, 127, swing=(0.0, 0.0)), "no fundamental"),
    "short_of_subharmonic_span": (lambda directory: write_pa(directory, 127, periods=24), "shorter than 32 periods"),
}


@pytest.mark.parametrize("case", BROKEN_PA)
def test_broken_pa_input_fails(tmp_path, case):
    write_broken, message = BROKEN_PA[case]
    write_pa(tmp_path, 16)
    write_broken(tmp_path)
    result = run("pa", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "pa_code127.txt" in result.stderr and message in result.stderr


# WAKE

def test_wake_exponential_settling(tmp_path):
    tau = 0.3e-6
    write_wake(tmp_path, tau)
    result = run("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["settle_us", "vcas_final_v"]
    assert figures["settle_us"] == pytest.approx(1e6 * tau * np.log(100), rel=0.01)
    assert figures["vcas_final_v"] == pytest.approx(VCAS, rel=1e-4)


def test_wake_settled_before_en_gives_zero(tmp_path):
    write_wake(tmp_path, tau=None)
    assert measure.measure_wake(tmp_path)["settle_us"] == 0.0


def test_wake_unsettled_fails(tmp_path):
    write_wake(tmp_path, tau=1.5e-6)
    result = run("wake", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wake.txt" in result.stderr and "not settled" in result.stderr


