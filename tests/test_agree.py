import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402


def test_errors_are_the_worst_code_in_either_order():
    transistors = {16: (0.42, -127.8), 64: (1.30, -133.0), 127: (1.92, -138.4)}
    model = {16: (0.42 * 10 ** (0.2 / 20), -127.0), 64: (1.30 * 10 ** (-0.4 / 20), -134.0), 127: (1.92, -136.0)}
    gain, phase, rows = agree.errors(transistors, model)
    assert gain == pytest.approx(0.4, abs=1e-9)
    assert phase == pytest.approx(2.4, abs=1e-9)
    swapped_gain, swapped_phase, _ = agree.errors(model, transistors)
    assert swapped_gain == pytest.approx(gain) and swapped_phase == pytest.approx(phase)
    assert [row[0] for row in rows] == [16, 64, 127]


def test_phase_error_wraps_across_180_degrees():
    gain, phase, _ = agree.errors({127: (1.0, 179.0)}, {127: (1.0, -179.0)})
    assert phase == pytest.approx(2.0)
    assert gain == pytest.approx(0.0)


def test_errors_refuse_missing_codes_or_no_output():
    with pytest.raises(agree.AgreeError):
        agree.errors({16: (1.0, 0.0)}, {16: (1.0, 0.0), 64: (1.0, 0.0)})
    with pytest.raises(agree.AgreeError):
        agree.errors({16: (0.0, 0.0)}, {16: (1.0, 0.0)})


def carrier_record(path, amplitude, phase, end=810e-9):
    # A sine at the load from the carrier's start at 780 ns. The carrier is a
    # cosine, because a square wave sampled every 5 ps moves its fundamental's
    # phase by up to 1.5 deg with the window's alignment to the samples.
    f0 = 2.44e9
    time = np.arange(740e-9, end + 1e-12, 5e-12)
    running = time >= 780e-9
    out = np.where(running, amplitude * np.cos(2 * np.pi * f0 * time + np.radians(phase)), 0.0)
    carrier = 1.8 * np.cos(2 * np.pi * f0 * time)
    columns = {"out": out, "carrier": carrier, "drainp": 1.5 + out, "drainn": 1.5 - out,
               "vcas": 1.7 + 0 * time, "ivddpa": 0.05 + 0 * time, "ivdd": 0.03 + 0 * time,
               "vddpa_v": 1.5 + 0 * time, "vdd_v": 1.8 + 0 * time, "vdd_die": 1.8 + 0 * time,
               "swdrain_p0": 0.5 + 0 * time}
    names = list(columns)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for index, moment in enumerate(time):
            handle.write(f"{moment:.6e} " + " ".join(f"{columns[name][index]:.6e}" for name in names) + "\n")


def test_read_codes_takes_each_codes_own_run(tmp_path):
    amplitudes = {16: 0.4, 64: 1.3, 127: 1.9}
    phases = {16: -30.0, 64: -40.0, 127: -50.0}
    for code in agree.CODES:
        carrier_record(tmp_path / f"code_{code:03d}" / "agree.txt", amplitudes[code], phases[code])
    figures = agree.read_codes(tmp_path)
    assert figures[16][0] == pytest.approx(0.4, rel=1e-3)
    assert figures[64][0] == pytest.approx(1.3, rel=1e-3)
    assert figures[127][0] == pytest.approx(1.9, rel=1e-3)
    assert figures[64][1] - figures[16][1] == pytest.approx(-10.0, abs=0.05)
    assert figures[127][1] - figures[16][1] == pytest.approx(-20.0, abs=0.05)


def test_read_code_refuses_a_record_that_stops_early(tmp_path):
    path = tmp_path / "agree.txt"
    carrier_record(path, 1.0, 0.0, end=800e-9)
    with pytest.raises(agree.AgreeError):
        agree.read_code(path)


def test_read_codes_refuses_a_missing_code(tmp_path):
    for code in (16, 127):
        carrier_record(tmp_path / f"code_{code:03d}" / "agree.txt", 1.0, 0.0)
    with pytest.raises(agree.measure.MeasureError):
        agree.read_codes(tmp_path)


def test_code_line_spells_each_bit():
    assert agree.code_line(16) == ".param code0=0 code1=0 code2=0 code3=0 code4=1 code5=0 code6=0"
    assert agree.code_line(127) == ".param code0=1 code1=1 code2=1 code3=1 code4=1 code5=1 code6=1"
    assert agree.code_line(64) == ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=1"
    assert agree.CODE_LINE == agree.code_line(16)
    with pytest.raises(agree.AgreeError):
        agree.code_line(128)


def test_supply_line_takes_the_corners_supplies():
    assert agree.supply_line("1.8", "1.5") == agree.SUPPLY_LINE
    assert agree.supply_line("1.62", "1.425") == ".param vdd=1.62 vddpa=1.425"
    assert agree.SUPPLY_LINE in (ROOT / "benches" / "agree.spice").read_text()
    with pytest.raises(agree.AgreeError):
        agree.supply_line(None, "1.5")
    with pytest.raises(agree.AgreeError):
        agree.supply_line("1.8", "high")


def test_codes_default_to_the_specifications():
    assert agree.parse_codes("") == agree.CODES
    assert agree.parse_codes("127,16,64,32") == (16, 32, 64, 127)
    with pytest.raises(agree.AgreeError):
        agree.parse_codes("16,sixty")
    with pytest.raises(agree.AgreeError):
        agree.parse_codes("16,200")


def write_corner(folder, corner, rows):
    transistors = {code: (row[0], row[1]) for code, row in rows.items()}
    model = {code: (row[2], row[3]) for code, row in rows.items()}
    _, _, pairs = agree.errors(transistors, model)
    (folder / corner).mkdir(parents=True)
    agree.write_codes(folder / corner / "agree_codes.txt", transistors, model, pairs)


def test_corner_table_picks_the_worst_code_and_corner(tmp_path):
    # tt: model 1 deg behind at code 16; ss_hot: 0.4 dB high at code 127
    write_corner(tmp_path, "tt", {16: (0.42, -126.0, 0.42, -127.0), 127: (1.9, -137.0, 1.9, -137.0)})
    write_corner(tmp_path, "ss_hot", {16: (0.31, 170.0, 0.31, 170.5),
                                      127: (1.2, 165.0, 1.2 * 10 ** (0.4 / 20), 165.0)})
    text, figures = agree.corner_table(tmp_path, ["tt", "ss_hot"], "test")
    values = dict(figures)
    assert values["worst_gain_error_db"] == pytest.approx(0.4, abs=1e-3)
    assert values["worst_phase_error_deg"] == pytest.approx(1.0, abs=1e-3)
    assert values["phase_error_16_deg_tt"] == pytest.approx(-1.0, abs=1e-3)
    assert values["phase_error_16_deg_ss_hot"] == pytest.approx(0.5, abs=1e-3)
    assert "| tt | 11.00 | 10.00 |" in text
    _, swapped = agree.corner_table(tmp_path, ["ss_hot", "tt"], "test")
    assert dict(swapped)["worst_phase_error_deg"] == pytest.approx(1.0, abs=1e-3)


def test_corner_table_refuses_a_missing_or_garbled_corner(tmp_path):
    write_corner(tmp_path, "tt", {16: (0.42, -126.0, 0.42, -127.0)})
    with pytest.raises(agree.AgreeError):
        agree.corner_table(tmp_path, ["tt", "ff_hot"], "test")
    (tmp_path / "ff_hot").mkdir()
    (tmp_path / "ff_hot" / "agree_codes.txt").write_text(agree.CODES_HEADER + "\n16 0.4 -120.0 0.4\n")
    with pytest.raises(agree.AgreeError):
        agree.corner_table(tmp_path, ["tt", "ff_hot"], "test")
    write_corner(tmp_path, "ss_hot", {32: (0.42, -126.0, 0.42, -127.0)})
    with pytest.raises(agree.AgreeError):
        agree.corner_table(tmp_path, ["tt", "ss_hot"], "test")


LINEAR_TABLE = ROOT / "tests" / "cases" / "model_table_linear.table"


def linear_table_code(code):
    """Amplitude and phase of a code in tests/cases/model_table_linear.table."""
    for line in LINEAR_TABLE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == str(code):
            return float(fields[1]), float(fields[2])
    raise AssertionError(f"no code {code} in the table")


def test_main_at_other_codes_prints_and_writes_each_code(tmp_path, capsys):
    # the transistors 0.2 dB under the table at code 16 and 1 degree behind it at code 32
    amplitude, phase = linear_table_code(16)
    carrier_record(tmp_path / "records" / "code_016" / "agree.txt", amplitude * 10 ** (-0.2 / 20), phase)
    amplitude, phase = linear_table_code(32)
    carrier_record(tmp_path / "records" / "code_032" / "agree.txt", amplitude, phase - 1.0)
    status = agree.main(["--out", str(tmp_path / "run"), "--records", str(tmp_path / "records"),
                         "--table", str(LINEAR_TABLE), "--codes", "32,16"])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_16_db"]) == pytest.approx(0.2, abs=0.01)
    assert float(printed["phase_error_32_deg"]) == pytest.approx(1.0, abs=0.1)
    assert float(printed["phase_error_deg"]) == pytest.approx(1.0, abs=0.1)
    rows = agree.read_codes_file(tmp_path / "run" / "agree_codes.txt")
    assert sorted(rows) == [16, 32]
    assert rows[16][4] == pytest.approx(0.2, abs=0.01)


def test_main_at_the_specifications_codes_prints_the_rows_only(tmp_path, capsys):
    for code in agree.CODES:
        amplitude, phase = linear_table_code(code)
        carrier_record(tmp_path / "records" / f"code_{code:03d}" / "agree.txt", amplitude, phase)
    assert agree.main(["--out", str(tmp_path / "run"), "--records", str(tmp_path / "records"),
                       "--table", str(LINEAR_TABLE)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert "gain_error_db" in names and "phase_error_deg" in names
    assert not any(name.startswith(("gain_error_1", "phase_error_1", "gain_error_6", "phase_error_6")) for name in names)


def test_main_fails_on_a_missing_code_record(tmp_path):
    carrier_record(tmp_path / "records" / "code_016" / "agree.txt", 0.5, 0.0)
    assert agree.main(["--out", str(tmp_path / "run"), "--records", str(tmp_path / "records"),
                       "--table", str(LINEAR_TABLE), "--codes", "16,32"]) == 1
