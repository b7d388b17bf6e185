import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("phase_plot", ROOT / "scripts" / "plots" / "phase.py")
phase_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_plot)


def run_folder(tmp_path):
    table = tmp_path / "coira_pa.table"
    table.write_text("corner tt\ncode amplitude_v phase_deg ivddpa_ma ivdd_ma\n"
                     + "".join(f"{code} 1.0 {30 - 0.1 * code:.4f} 40 20\n" for code in range(128)))
    (tmp_path / "phase_codes.log").write_text("".join(f"code {code} 1.0 {17.3 + 0.01 * (code % 4):.6f} 40 20\n"
                                                      for code in range(128)) + "done\n")
    return tmp_path


def test_phases_are_taken_against_code_127(tmp_path):
    run = phase_plot.read_run(run_folder(tmp_path))
    assert run["off"][127] == 0.0
    assert run["off"][27] == pytest.approx(10.0)
    assert run["on"][124] == pytest.approx(-0.03)
    assert run["points"] == {}


def test_transistor_points_without_code_127_fail(tmp_path, monkeypatch):
    folder = run_folder(tmp_path)
    record = folder / "first" / "code_016" / "agree.txt"
    record.parent.mkdir(parents=True)
    record.write_text("not read\n")
    monkeypatch.setattr(phase_plot.agree, "read_code", lambda path: (0.4, 12.0))
    with pytest.raises(phase_plot.phase.PhaseError):
        phase_plot.read_run(folder)


def test_the_second_pass_wins(tmp_path, monkeypatch):
    folder = run_folder(tmp_path)
    for name in ("first", "second"):
        for code in (16, 127):
            record = folder / name / f"code_{code:03d}" / "agree.txt"
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text(name)
    monkeypatch.setattr(phase_plot.agree, "read_code",
                        lambda path: (1.0, {"first": 5.0, "second": 1.0}[path.read_text()] * (path.parent.name == "code_016")))
    assert phase_plot.read_run(folder)["points"] == {16: pytest.approx(1.0), 127: 0.0}
