import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TUNER = ROOT / "benches" / "tune_network.py"
NETWORK = ROOT / "benches" / "network.spice"
NETWORK_AC = ROOT / "benches" / "network_ac.spice"

spec = importlib.util.spec_from_file_location("tune_network", TUNER)
tuner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuner)

ACROSS = tuner.mim_capacitance(14, 1)  # the array's MIM, 14 um by 14 um


def run_tuner(*arguments):
    return subprocess.run([sys.executable, str(TUNER), *map(str, arguments)], capture_output=True, text=True)


def printed(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def ac_bench(network, drain_cap, across_count, directory):
    """Runs the network ac bench in ngspice with the kit's MIM model and another network file."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    assert shutil.which("ngspice"), "ngspice is not installed"

    deck = NETWORK_AC.read_text()
    title, body = deck.split("\n", 1)
    replacements = [
        (".include $ROOT/benches/network.spice", f".include {network}"),
        (".param cdrain=0.85p", f".param cdrain={drain_cap}"),
        ("w=14 l=14", f"w=14 l=14 m={across_count}"),
    ]
    for old, new in replacements:
        assert body.count(old) == 1, f"network_ac.spice no longer holds '{old}'"
        body = body.replace(old, new)
    path = directory / "network_ac.spice"
    path.write_text(f"{title}\n.lib {library} tt\n{body}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=directory, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", result.stdout, re.MULTILINE)}
    for name in ("z_diff_ohm", "z_diff_phase_deg", "eff_pct", "q_loaded", "z_even_2f0_ohm", "f_even_ghz",
                 "transfer_2f0_db", "transfer_3f0_db"):
        assert name in figures, f"ngspice printed no {name}:\n{result.stdout}"
    return figures


def with_trap(directory, inductance="1n"):
    """The committed network with a 3f0 trap on the secondary, its MIM still to be sized."""
    text = NETWORK.read_text()
    anchors = [".param series_side=", "xseries secondary OUT"]
    assert all(text.count(anchor) == 1 for anchor in anchors), "network.spice no longer holds the trap's anchors"
    assert ".param trap=" not in text
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith(anchors[0]):
            lines.append(f".param trap={inductance} trap_side=10 trap_count=1")
        if line.startswith(anchors[1]):
            lines += ["ltrap secondary trapl {trap}", "rtrap trapl trapr {omega0*trap/quality}",
                      "xtrap trapr VSS sky130_fd_pr__cap_mim_m3_1 w={trap_side} l={trap_side} m={trap_count}"]
    path = directory / "network_trap.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# KIT MIM

def test_mim_capacitance_follows_the_kit():
    # 2 fF/um^2 over 30.15 um by 30.15 um, two in parallel
    assert tuner.mim_capacitance(30, 2) == pytest.approx(3.63609e-12, rel=1e-5)
    assert tuner.mim_capacitance(14, 1) == pytest.approx(0.40045e-12, rel=1e-5)


@pytest.mark.parametrize("side, count", [(18.49, 1), (21.43, 2), (30.0, 11), (5.0, 1)])
def test_mim_size_round_trip(side, count):
    assert tuner.mim_size(tuner.mim_capacitance(side, count)) == (side, count)


def test_mim_too_small_fails():
    with pytest.raises(tuner.TuneError):
        tuner.mim_size(5e-15)


# KNOWN ANSWERS

def test_committed_network_is_tuned():
    _, values = tuner.read_network(NETWORK)
    tuned, scale = tuner.tune(values, 140, 0.85e-12, ACROSS)
    assert scale == 1
    assert tuned["feed"] == pytest.approx(values["feed"], abs=2e-12)
    for name in ("shunt", "series"):
        assert tuned[f"{name}_count"] == values[f"{name}_count"]
        assert tuned[f"{name}_side"] == pytest.approx(values[f"{name}_side"], abs=0.02)


@pytest.mark.parametrize("resistance, drain_cap, across_count", [
    (190, "0.63p", 1),   # heavier load and drain, the MIMs alone reach it
    (165, "0.55p", 2),   # MIM doubled, the transformer has to scale
])
def test_variant_hits_target_in_ngspice(tmp_path, resistance, drain_cap, across_count):
    variant = tmp_path / "network_variant.spice"
    result = run_tuner("--resistance", resistance, "--drain-cap", drain_cap,
                       "--mim", f"{ACROSS * across_count:.6g}", "--output", variant)
    assert result.returncode == 0, result.stderr
    predicted = {name: float(value) for name, value in printed(result.stdout).items()
                 if name in ("z_diff_ohm", "eff_pct", "q_loaded", "f_even_ghz", "transformer_scale")}
    assert (predicted["transformer_scale"] == 1) == (across_count == 1)

    text = variant.read_text()
    assert text.startswith("* Generated by benches/tune_network.py")
    original = NETWORK.read_text().splitlines()
    changed = [line for line, before in zip(text.splitlines()[1:], original) if line != before]
    assert changed and all(line.startswith(".param") for line in changed)

    figures = ac_bench(variant, drain_cap, across_count, tmp_path)
    assert figures["z_diff_ohm"] == pytest.approx(resistance, rel=0.02)
    assert abs(figures["z_diff_phase_deg"]) < 2
    assert figures["f_even_ghz"] == pytest.approx(4.88, rel=0.005)
    for name in ("z_diff_ohm", "eff_pct", "q_loaded"):
        assert figures[name] == pytest.approx(predicted[name], rel=0.01)


# 3F0 TRAP

def test_trap_resonates_at_3f0():
    side, count = tuner.trap_size({"trap": 1e-9})
    capacitance = tuner.mim_capacitance(side, count)
    assert 1 / (2 * tuner.np.pi * (1e-9 * capacitance) ** 0.5) == pytest.approx(3 * tuner.F0, rel=0.002)
    # a quarter of the inductance needs four times the capacitance
    quarter = tuner.mim_capacitance(*tuner.trap_size({"trap": 0.25e-9}))
    assert quarter / capacitance == pytest.approx(4, rel=0.01)


def test_committed_network_rejects_little_at_3f0():
    _, values = tuner.read_network(NETWORK)
    figures = tuner.figures(values, 0.85e-12, ACROSS)
    assert -12 < figures["transfer_3f0_db"] < -6
    assert -12 < figures["transfer_2f0_db"] < -6


def test_trap_variant_in_ngspice(tmp_path):
    seed = with_trap(tmp_path)
    variant = tmp_path / "network_tuned.spice"
    result = run_tuner("--resistance", 140, "--drain-cap", "0.85p", "--network", seed, "--output", variant)
    assert result.returncode == 0, result.stderr
    predicted = {name: float(value) for name, value in printed(result.stdout).items()
                 if name.startswith(("transfer", "trap_side"))}
    assert predicted["transfer_3f0_db"] < -30

    figures = ac_bench(variant, "0.85p", 1, tmp_path)
    assert figures["z_diff_ohm"] == pytest.approx(140, rel=0.02)
    assert figures["f_even_ghz"] == pytest.approx(4.88, rel=0.005)
    for name in ("transfer_2f0_db", "transfer_3f0_db"):
        assert figures[name] == pytest.approx(predicted[name], abs=1)


def test_trap_without_its_mim_fails(tmp_path):
    seed = with_trap(tmp_path)
    seed.write_text(seed.read_text().replace(" trap_side=10", ""))
    result = run_tuner("--resistance", 140, "--drain-cap", "0.85p", "--network", seed)
    assert result.returncode == 1
    assert "trap_side" in result.stderr


# BROKEN INPUT

@pytest.mark.parametrize("arguments", [
    ["--resistance", "abc", "--drain-cap", "0.55p"],
    ["--resistance", "165", "--drain-cap", "0.55q"],
    ["--resistance", "1..65", "--drain-cap", "0.55p"],
    ["--resistance", "nan", "--drain-cap", "0.55p"],
    ["--resistance", "-165", "--drain-cap", "0.55p"],
    ["--resistance", "165", "--drain-cap", "0"],
    ["--resistance", "165", "--drain-cap", "0.55p", "--lead", "inf"],
    ["--resistance", "165"],
])
def test_garbled_argument_fails(tmp_path, arguments):
    output = tmp_path / "variant.spice"
    result = run_tuner(*arguments, "--output", output)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not output.exists()


@pytest.mark.parametrize("old, new", [
    (".param feed=", ".param fed="),
    (".param secondary=1.392n", ".param secondary=1.3x92n"),
    ("primary_coupling=0.6", "primary_coupling=1.2"),
    ("shunt_count=1", "shunt_count=-1"),
])
def test_garbled_network_fails(tmp_path, old, new):
    text = NETWORK.read_text()
    assert old in text
    network = tmp_path / "network.spice"
    network.write_text(text.replace(old, new, 1))
    result = run_tuner("--resistance", 165, "--drain-cap", "0.55p", "--network", network)
    assert result.returncode == 1
    assert "tune_network:" in result.stderr


def test_missing_network_fails(tmp_path):
    result = run_tuner("--resistance", 165, "--drain-cap", "0.55p", "--network", tmp_path / "none.spice")
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_unreachable_load_fails():
    result = run_tuner("--resistance", 60, "--drain-cap", "0.55p")
    assert result.returncode == 1
    assert "no match reaches" in result.stderr
