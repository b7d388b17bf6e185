import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(*args, env=None):
    return subprocess.run(["sh", "benches/logic_run.sh", *args], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=300)


def test_bench_prints_each_figure_once(tmp_path):
    result = run(str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines.count("failures = 0") == 1
    assert lines.count("reset_unknowns = 0") == 1


def test_bench_without_a_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(env=env)
    assert result.returncode != 0
    assert "no output folder" in result.stderr
