import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "leads_table.py"

POINTS = ["", " cdrain_shift=-0.1 lead=0.25n", " cdrain_shift=0.1 lead=0.25n",
          " cdrain_shift=-0.1 lead=0.75n", " cdrain_shift=0.1 lead=0.75n"]


def values_file(path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner_number, corner in enumerate(("tt", "ss_hot")):
        for point_number, point in enumerate(POINTS):
            where = corner + point
            if where == skip:
                continue
            # unequal figures, so that a swapped row or point shows
            base = 10 * corner_number + point_number
            lines += [f"pout,{where},{12 + base / 100:.2f},dBm,schematic",
                      f"drain_eff,{where},{30 + base:.2f},%,schematic",
                      f"am_pm,{where},{base:.2f},deg,schematic"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(TABLE), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def test_every_point_lands_in_its_row(tmp_path):
    output = tmp_path / "leads.md"
    result = run(values_file(tmp_path / "values.csv"), "--output", output)
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows[0] == "| tt | 0.25 | -10% | 12.01 | 31.00 | 1.00 |"
    assert rows[2] == "| tt | 0.5 | nominal | 12.00 | 30.00 | 0.00 |"
    assert rows[9] == "| ss_hot | 0.75 | +10% | 12.14 | 44.00 | 14.00 |"
    assert "schematic" in output.read_text()


def test_missing_run_is_written_and_fails(tmp_path):
    output = tmp_path / "leads.md"
    result = run(values_file(tmp_path / "values.csv", skip="ss_hot cdrain_shift=0.1 lead=0.75n"), "--output", output)
    assert result.returncode == 1
    text = output.read_text()
    assert "| ss_hot | 0.75 | +10% | no figure | no figure | no figure |" in text
    assert "ss_hot with 0.75 nH and +10%" in text


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npout,tt,abc,dBm,schematic\n")
    output = tmp_path / "leads.md"
    result = run(path, "--output", output)
    assert result.returncode == 1
    assert not output.exists()


def test_missing_values_fail(tmp_path):
    output = tmp_path / "leads.md"
    result = run(tmp_path / "none.csv", "--output", output)
    assert result.returncode == 1
    assert not output.exists()


def test_blocks_are_named(tmp_path):
    output = tmp_path / "leads.md"
    result = run(values_file(tmp_path / "values.csv"), "--output", output, "--blocks", "the array extracted")
    assert result.returncode == 0, result.stderr
    assert "schematic as signoff labels the runs (the array extracted)" in output.read_text()
