import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VSWR = ROOT / "benches" / "vswr.py"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("vswr", VSWR)
vswr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vswr)
measure = vswr.measure

F0 = measure.F0
OMEGA = 2 * np.pi * F0
PERIODS = 40
VDDPA = 1.5
VDD = 1.8
SAMPLING_SEED = 2441


def write_record(directory, amplitude=2.0, conductance=1 / 120, quadrature=0.0, growth=0.0, swing=(2.5, 2.5),
                 vcas=1.7, switch=(1.1, 1.2, 1.0, 1.0), spike=None, subharmonic=0.0, drop=None):
    rng = np.random.default_rng(SAMPLING_SEED)
    time = np.unique(np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-12, 3e-12, int(PERIODS / F0 / 0.5e-12))))))
    time = time[time <= PERIODS / F0]
    angle = OMEGA * time
    cycles = time / (1 / F0)
    constant = np.ones_like(time)
    tone = subharmonic * np.cos(angle / 2)
    out = amplitude * (1 + growth * cycles) * np.cos(angle + 0.4) + tone
    columns = {
        "time": time,
        "out": out,
        # the resistor's current, with a quadrature part that carries no power
        "iload": conductance * out + quadrature * np.sin(angle + 0.4),
        "carrier": VDD * (np.sin(angle) > 0),
        "drainp": VDDPA + swing[0] * np.cos(angle) + tone,
        "drainn": VDDPA - swing[1] * np.cos(angle) - tone,
        "vcas": vcas * constant,
        "vddpa_v": VDDPA * constant,
        "ivddpa": 0.05 * constant,
        "vdd_v": VDD * constant,
        "ivdd": 0.02 * constant,
        "vdd_die": VDD - 0.02 * constant,
    }
    for name, level in zip(("swdrain_p0", "swdrain_n0", "swdrain_p31", "swdrain_p32"), switch):
        columns[name] = level * constant
    if spike:
        name, peak = spike
        columns[name] = columns[name].copy()
        columns[name][np.searchsorted(time, 2 / F0)] = peak
    if drop:
        del columns[drop]
    names = list(columns)
    np.savetxt(directory / "vswr.txt", np.column_stack([columns[name] for name in names]), fmt="%.15e",
               header=" ".join(names), comments="")


def figures(directory):
    return vswr.vswr_record(measure.read(directory / "vswr.txt", vswr.COLUMNS))


def test_power_into_the_resistor_only(tmp_path):
    write_record(tmp_path, amplitude=2.0, conductance=1 / 120, quadrature=0.01)
    result = figures(tmp_path)
    pout = 2.0**2 / 120 / 2
    assert result["pout_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.01)
    assert result["drain_eff_pct"] == pytest.approx(100 * pout / (VDDPA * 0.05), rel=1e-3)
    assert result["total_eff_pct"] == pytest.approx(100 * pout / (VDDPA * 0.05 + VDD * 0.02), rel=1e-3)
    assert result["settled"] == 1.0


@pytest.mark.parametrize("swing", [(2.5, 3.1), (3.1, 2.5)])
def test_cascode_figures_take_the_higher_drain(tmp_path, swing):
    write_record(tmp_path, swing=swing, vcas=1.7, switch=(1.1, 0.9, 1.3, 1.0))
    result = figures(tmp_path)
    assert result["drain_max_v"] == pytest.approx(VDDPA + 3.1, abs=2e-3)
    assert result["cascode_gate_drain_max_v"] == pytest.approx(VDDPA + 3.1 - 1.7, abs=2e-3)
    lowest_switch = 0.9 if swing[1] > swing[0] else 1.0
    assert result["cascode_drain_source_max_v"] == pytest.approx(VDDPA + 3.1 - lowest_switch, abs=2e-3)
    assert result["switch_drain_max_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("spike", [("swdrain_n0", 1.9), ("vdd_die", 2.05), ("drainn", 6.2)])
def test_spike_before_the_windows_counts(tmp_path, spike):
    write_record(tmp_path, spike=spike)
    result = figures(tmp_path)
    name = {"swdrain_n0": "switch_drain_max_v", "vdd_die": "vdd_die_max_v", "drainn": "drain_max_v"}[spike[0]]
    assert result[name] == pytest.approx(spike[1])


def test_unsettled_and_subharmonic_are_reported(tmp_path):
    write_record(tmp_path, growth=0.001, subharmonic=0.5)
    result = figures(tmp_path)
    assert result["settled"] == 0.0
    assert result["subharmonic_dbc"] == pytest.approx(20 * np.log10(0.5 / 2.0), abs=0.5)


@pytest.mark.parametrize("drop", ["iload", "vcas"])
def test_missing_column_fails(tmp_path, drop):
    write_record(tmp_path, drop=drop)
    result = subprocess.run([sys.executable, str(VSWR), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert f"no column '{drop}'" in result.stderr


def test_command_line_prints_every_figure(tmp_path):
    write_record(tmp_path)
    result = subprocess.run([sys.executable, str(VSWR), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == list(figures(tmp_path))
