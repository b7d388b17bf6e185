import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import sleep  # noqa: E402

PERIOD = 1 / measure.F0
WINDOW_PERIODS = 60


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.15e", header=" ".join(names),
               comments="")


def records(folder, ivdd, ivddpa, ilogic, periods=3 * WINDOW_PERIODS):
    time = np.linspace(0, periods * PERIOD, periods * 40 + 1)
    write(folder / "sleep_core.txt", {"time": time, "ivdd": ivdd(time), "ivddpa": ivddpa(time)})
    # the logic's record has its own, coarser time steps
    logic_time = np.linspace(0, periods * PERIOD, periods * 3 + 1)
    write(folder / "sleep_logic.txt", {"time": logic_time, "ilogic": ilogic(logic_time)})


def constant(value):
    return lambda time: np.full_like(time, value)


def test_sleep_sums_both_runs(tmp_path):
    records(tmp_path, constant(0.12e-6), constant(0.03e-6), constant(0.25e-6))
    figures = sleep.figures(tmp_path, WINDOW_PERIODS)
    assert figures["current_ua"] == pytest.approx(0.40, rel=1e-6)
    assert figures["vdd_ua"] == pytest.approx(0.37, rel=1e-6)
    assert figures["vddpa_ua"] == pytest.approx(0.03, rel=1e-6)
    assert figures["logic_ua"] == pytest.approx(0.25, rel=1e-6)
    assert figures["core_ua"] == pytest.approx(0.15, rel=1e-6)


def test_a_logic_current_still_falling_fails(tmp_path):
    records(tmp_path, constant(0.12e-6), constant(0.03e-6),
            lambda time: 1e-6 * (1 + 4 * np.exp(-time / (WINDOW_PERIODS * PERIOD))))
    with pytest.raises(measure.MeasureError):
        sleep.figures(tmp_path, WINDOW_PERIODS)


def test_a_missing_record_fails(tmp_path):
    records(tmp_path, constant(0.12e-6), constant(0.03e-6), constant(0.25e-6))
    (tmp_path / "sleep_logic.txt").unlink()
    with pytest.raises(measure.MeasureError):
        sleep.figures(tmp_path, WINDOW_PERIODS)


def test_a_deck_with_its_own_supplies_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    for name in ("sleep_core.spice", "sleep_logic.spice"):
        text = sleep.deck(name, tmp_path, "/header.spice").read_text()
        assert text.startswith("COIRA") and ".include /header.spice" in text and "$ROOT" not in text
    monkeypatch.setattr(sleep, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bad.spice").write_text("title\n.param vdd=1.8\n")
    with pytest.raises(sleep.SleepError):
        sleep.deck("bad.spice", tmp_path, "/header.spice")
