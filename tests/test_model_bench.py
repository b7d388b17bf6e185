import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402


def linear():
    return np.arange(128) * 0.03


def test_linear_code_table_is_monotonic_with_unit_steps():
    amplitude = linear()
    assert model_bench.nonmonotonic_codes(amplitude) == 0
    assert model_bench.smallest_step_lsb(amplitude) == pytest.approx(1.0)
    assert model_bench.inl_lsb(amplitude) == pytest.approx(0.0, abs=1e-9)


def test_a_step_down_and_a_flat_step_both_count():
    amplitude = linear()
    amplitude[4] = amplitude[3] - 0.01      # falls
    amplitude[90] = amplitude[89]           # flat
    assert model_bench.nonmonotonic_codes(amplitude) == 2
    assert model_bench.smallest_step_lsb(amplitude) < 0


def test_inl_is_the_largest_distance_from_the_end_point_line():
    amplitude = linear()
    amplitude[40] += 2.5 * 0.03
    amplitude[80] -= 1.5 * 0.03
    assert model_bench.inl_lsb(amplitude) == pytest.approx(2.5, rel=1e-6)
    amplitude = linear()
    amplitude[40] += 1.5 * 0.03
    amplitude[80] -= 2.5 * 0.03
    assert model_bench.inl_lsb(amplitude) == pytest.approx(2.5, rel=1e-6)


def test_compressed_curve_gives_a_large_inl():
    code = np.arange(128)
    amplitude = np.tanh(code / 100)
    assert model_bench.inl_lsb(amplitude) > 5


def test_output_power_of_a_known_amplitude():
    # 1 V peak into 50 ohm is 10 mW
    assert model_bench.pout_dbm(1.0) == pytest.approx(10.0)


def test_short_or_non_finite_tables_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.nonmonotonic_codes(linear()[:100])
    amplitude = linear()
    amplitude[5] = np.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.inl_lsb(amplitude)
    with pytest.raises(model_bench.BenchError):
        model_bench.inl_lsb(linear()[::-1])


def test_model_output_parse_needs_every_code_and_the_end():
    lines = [f"code {code} {0.03 * code} 40.0 1.0 2.0" for code in range(128)]
    rows = model_bench.parse_codes("\n".join(lines + ["done"]))
    assert rows.shape == (128, 4)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_codes("\n".join(lines))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_codes("\n".join(lines[:-1] + ["done"]))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_codes("\n".join(lines[:5] + ["code 5 x 1 2 3"] + lines[6:] + ["done"]))


def test_model_in_icarus_reads_the_linear_table(tmp_path):
    rows = model_bench.run_model((ROOT / "tests" / "cases" / "model_table_linear.table").resolve(), tmp_path)
    assert rows[127, 0] == pytest.approx(3.8, rel=1e-6)
    assert rows[64, 0] == pytest.approx(3.8 * 64 / 127, rel=1e-6)
    assert rows[16, 1] == pytest.approx(40.0 + 0.08 * 111, abs=1e-6)


def test_model_refuses_a_table_with_missing_codes(tmp_path):
    lines = (ROOT / "tests" / "cases" / "model_table_linear.table").read_text().splitlines()
    broken = tmp_path / "short.table"
    broken.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(broken, tmp_path)
