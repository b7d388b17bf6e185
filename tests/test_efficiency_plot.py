import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("efficiency", ROOT / "scripts" / "plots" / "efficiency.py")
efficiency = importlib.util.module_from_spec(spec)
spec.loader.exec_module(efficiency)


def write_table(path, rows, keys=("corner tt", "vdd_v 1.8", "vddpa_v 1.5")):
    lines = ["# test table", *keys, "code amplitude_v phase_deg ivddpa_ma ivdd_ma"]
    lines += [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_efficiencies(tmp_path):
    # code 127: 2 V peak into 50 ohm is 40 mW, from 1.5 V x 50 mA and 1.8 V x 25 mA
    write_table(tmp_path / "t.table", [(0, 0.0, 0.0, 0.0, 0.0), (16, 0.5, 3.0, 10.0, 8.0), (127, 2.0, 0.0, 50.0, 25.0)])
    curve = efficiency.model_curve(tmp_path / "t.table")
    assert list(curve["code"]) == [16, 127]
    assert curve["pout_dbm"][1] == pytest.approx(10 * np.log10(40), abs=1e-6)
    assert curve["drain_eff_pct"][1] == pytest.approx(100 * 0.04 / 0.075)
    assert curve["total_eff_pct"][1] == pytest.approx(100 * 0.04 / 0.12)
    assert curve["drain_eff_pct"][0] == pytest.approx(100 * 0.0025 / 0.015)


@pytest.mark.parametrize("keys, rows, message", [
    (("vdd_v 1.8",), [(127, 2.0, 0.0, 50.0, 25.0)], "no vdd_v or vddpa_v"),
    (("vdd_v 1.8", "vddpa_v 1.5"), [(127, 2.0, 0.0, 50.0)], "has 4 fields"),
    (("vdd_v 1.8", "vddpa_v 1.5"), [(127, 2.0, "x", 50.0, 25.0)], "not numeric"),
    (("vdd_v 1.8", "vddpa_v 1.5"), [(127, 2.0, 0.0, 0.0, 25.0)], "no drain current"),
])
def test_broken_table_fails(tmp_path, keys, rows, message):
    write_table(tmp_path / "t.table", rows, keys)
    with pytest.raises(efficiency.PlotError, match=message):
        efficiency.model_curve(tmp_path / "t.table")


def test_missing_records_fail(tmp_path):
    with pytest.raises(efficiency.PlotError, match="missing"):
        efficiency.transistor_points(tmp_path)
