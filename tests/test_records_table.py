import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "records_table.py"
spec = importlib.util.spec_from_file_location("records_table", SCRIPT)
records_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records_table)

COLUMNS = "pout_dbm:output (dBm):2,drain_max_v:drain (V):3"


def write_run(folder, name, lines):
    # the deck's log, then the post's, which holds the figures
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("ngspice noise\nvdd = 1.8 printed by the deck\n")
    (run / "post.log").write_text("\n".join(lines) + "\n")


def table(folder, out, values="0 45"):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corners", "ff_hot ss_cold",
                           "--parameter", "load_phase", "--values", values, "--columns", COLUMNS,
                           "--title", "test", "--run", "a test run", "--out", str(out)], capture_output=True, text=True)


def fill(folder, skip=None):
    figures = {("ff_hot", "0"): (15.1, 4.61), ("ff_hot", "45"): (16.25, 5.2),
               ("ss_cold", "0"): (13.0, 4.0), ("ss_cold", "45"): (12.5, 3.95)}
    for (corner, value), (pout, drain) in figures.items():
        if (corner, value) != skip:
            write_run(folder, f"{corner}_load_phase_{value}", [f"pout_dbm = {pout}", f"drain_max_v = {drain}"])


def test_every_run_in_order(tmp_path):
    fill(tmp_path / "runs")
    result = table(tmp_path / "runs", tmp_path / "t.md")
    assert result.returncode == 0, result.stderr
    rows = [line for line in (tmp_path / "t.md").read_text().splitlines() if line.startswith("| ")][1:]
    assert rows == ["| ff_hot | 0 | 15.10 | 4.610 |", "| ff_hot | 45 | 16.25 | 5.200 |",
                    "| ss_cold | 0 | 13.00 | 4.000 |", "| ss_cold | 45 | 12.50 | 3.950 |"]


def test_missing_run_is_written_and_fails(tmp_path):
    fill(tmp_path / "runs", skip=("ss_cold", "45"))
    result = table(tmp_path / "runs", tmp_path / "t.md")
    assert result.returncode != 0
    assert "ss_cold_load_phase_45: no pout_dbm, drain_max_v" in result.stderr
    assert "| ss_cold | 45 | no figure | no figure |" in (tmp_path / "t.md").read_text()


@pytest.mark.parametrize("lines, message", [(["pout_dbm = 1", "pout_dbm = 2", "drain_max_v = 3"], "printed twice"),
                                            (["pout_dbm = nanx", "drain_max_v = 3"], "not a number")])
def test_garbled_log_fails(tmp_path, lines, message):
    write_run(tmp_path, "run", lines)
    with pytest.raises(records_table.TableError, match=message):
        records_table.run_figures([tmp_path / "run" / "run.log", tmp_path / "run" / "post.log"], ["pout_dbm", "drain_max_v"])
