import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import phase  # noqa: E402

DEG_PER_PS = 360.0 * phase.F0 * 1e-12   # 0.878 deg a ps


def linear_bank(step_ps=1.25):
    return step_ps * np.arange(phase.WORDS)


def s_curve(shift_deg=10.0):
    """Phase of every code, falling by shift_deg from code 16 to 127, flat below 16."""
    codes = np.arange(128)
    return -shift_deg * np.clip((codes - 16) / 111.0, 0, 1) ** 1.5 + 40.0


# BANK

def test_bank_delays_follow_the_runs_and_start_at_zero():
    delays = phase.bank_delays({0: 200.0, 8: 210.0, 15: 218.0})
    assert delays[0] == 0.0
    assert delays[8] == pytest.approx(10.0)
    assert delays[15] == pytest.approx(18.0)
    assert np.all(np.diff(delays) > 0)


def test_bank_delays_need_both_ends():
    with pytest.raises(phase.PhaseError):
        phase.bank_delays({0: 200.0, 8: 210.0})
    with pytest.raises(phase.PhaseError):
        phase.bank_delays({8: 210.0, 15: 218.0})


def test_a_bank_that_does_not_delay_fails():
    with pytest.raises(phase.PhaseError):
        phase.bank_delays({0: 200.0, 8: 199.0, 15: 205.0})


def test_carrier_delay_reads_a_known_lag(tmp_path):
    period = 1 / phase.F0
    time = np.linspace(0, phase.characterise.DRIVER_PERIODS * period, 3001)
    lag = 37e-12
    source = np.sin(2 * np.pi * phase.F0 * time)
    carp = 0.9 + 0.9 * np.sin(2 * np.pi * phase.F0 * (time - lag))
    carn = 0.9 - 0.9 * np.sin(2 * np.pi * phase.F0 * (time - lag - 2e-12))
    path = tmp_path / "bank_00.txt"
    lines = ["time source carp carn"] + [f"{t:.6e} {s:.6f} {p:.6f} {n:.6f}" for t, s, p, n in zip(time, source, carp, carn)]
    path.write_text("\n".join(lines) + "\n")
    assert phase.carrier_delay_ps(path) == pytest.approx(38.0, abs=0.05)


# WORDS

def test_words_bring_every_code_near_code_127():
    curve = s_curve(10.0)
    delays = linear_bank()
    table = phase.choose_words(curve, delays)
    assert len(table) == phase.ENTRIES
    assert table[31] == 0
    # code 16 lags code 127 by 10 deg less, so it takes about 10 / 0.878 / 1.25 = 9 words
    assert table[4] in (8, 9, 10)
    assert phase.residual_deg(curve) == pytest.approx(10.0)
    # half a word (0.55 deg) and the spread over an entry's codes
    assert phase.residual_deg(phase.compensated(curve, delays, table)) < 0.8


def test_a_code_lagging_past_code_127_raises_code_127s_word():
    curve = s_curve(10.0)
    # a smooth dip that takes codes near 100 about 3 deg past code 127
    curve -= 6.5 * np.exp(-((np.arange(128) - 100) / 10.0) ** 2)
    assert curve[100] < curve[127] - 2.5
    delays = linear_bank()
    table = phase.choose_words(curve, delays)
    assert table[31] >= 2
    assert phase.residual_deg(phase.compensated(curve, delays, table)) < 1.0


def test_residual_takes_the_worst_code_either_side():
    curve = np.zeros(128)
    curve[20] = 1.5
    curve[40] = -2.5
    assert phase.residual_deg(curve) == pytest.approx(2.5)
    curve[40] = -0.5
    assert phase.residual_deg(curve) == pytest.approx(1.5)
    curve[5] = 9.0
    assert phase.residual_deg(curve) == pytest.approx(1.5)


def test_compensated_applies_a_lag():
    curve = np.zeros(128)
    table = [0] * 30 + [3, 2]
    result = phase.compensated(curve, linear_bank(1.0), table)
    assert result[127] == pytest.approx(-2 * DEG_PER_PS)
    assert result[0] == 0.0
    # codes 122 and 123 take the rounded mean of entries 30 and 31
    assert result[122] == pytest.approx(-3 * DEG_PER_PS)
    assert result[121] == pytest.approx(-3 * DEG_PER_PS)


def test_words_interpolate_as_the_logic():
    table = list(range(16)) + [15] * 16
    assert [phase.word_of(code, table) for code in (0, 1, 2, 3, 4, 6, 127)] == [0, 0, 1, 1, 1, 2, 15]
    table[30], table[31] = 4, 7
    assert phase.word_of(122, table) == 6 and phase.word_of(126, table) == 7


def test_words_file_and_banked_table(tmp_path):
    words = tmp_path / "words.hex"
    phase.write_words(words, [0, 10, 15] + [1] * 29)
    assert words.read_text().splitlines()[:3] == ["0", "a", "f"]
    table = tmp_path / "coira_pa.table"
    table.write_text("corner tt\ncarrier_hz 2.44e9\ncode amplitude_v phase_deg ivddpa_ma ivdd_ma\n"
                     + "".join(f"{code} 1.0 {code * 0.1} 40 20\n" for code in range(128)))
    banked = phase.banked_table(table, linear_bank(1.0), tmp_path / "banked.table")
    lines = banked.read_text().splitlines()
    assert lines[2].split()[0] == "bank_delay_ps" and len(lines[2].split()) == 17
    assert lines[3].startswith("code ")
    rows = phase.table_rows(banked)
    assert rows[127] == (1.0, pytest.approx(12.7))


def test_a_short_table_fails(tmp_path):
    table = tmp_path / "coira_pa.table"
    table.write_text("code amplitude_v phase_deg ivddpa_ma ivdd_ma\n0 0 0 0 0\n")
    with pytest.raises(phase.PhaseError):
        phase.table_rows(table)


# DECK EDITS

def test_compensation_on_sets_pt_en_and_the_logic():
    edit = phase.compensation_on(Path("/run/phase_logic.vvp"))
    deck = "VPTOFF PTOFF VSS 0\nXLOGIC CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PTOFF PTOFF PTOFF\n"
    text = edit("agree.spice", deck)
    assert "CODE6 PTON PTOFF PTOFF" in text and "VPTON PTON VSS {vdd}" in text
    cosim = f'sim_args=["{phase.ROOT}/build/logic/coira_logic.vvp"]'
    assert edit("coira_logic_cosim.spice", cosim) == 'sim_args=["/run/phase_logic.vvp"]'
    with pytest.raises(phase.PhaseError):
        edit("agree.spice", "XLOGIC with no phase pins\n")


def test_the_run_must_show_the_codes_word(tmp_path):
    log = tmp_path / "agree_run.log"
    log.write_text("phase table loaded from w.hex\nphase word 0 at 0\nphase word 9 at 760300\n")
    phase.check_word(log, 9)
    with pytest.raises(phase.PhaseError):
        phase.check_word(log, 8)
    log.write_text("phase word 9 at 760300\n")
    with pytest.raises(phase.PhaseError):
        phase.check_word(log, 9)
    log.write_text("phase table loaded from w.hex\n")
    with pytest.raises(phase.PhaseError):
        phase.check_word(log, 0)


# CORRECTION FROM THE TRANSISTORS

def test_correction_is_linear_between_the_codes_run_and_none_at_127():
    curve = phase.correction({16: -2.0, 64: 1.0})
    assert curve[16] == pytest.approx(-2.0)
    assert curve[40] == pytest.approx(-0.5)
    assert curve[64] == pytest.approx(1.0)
    assert curve[127] == pytest.approx(0.0)
    assert curve[0] == pytest.approx(-2.0)
    assert curve[95] == pytest.approx(1.0 * (127 - 95) / 63)


def test_residuals_take_each_code_against_127_across_the_wrap():
    transistors = {16: (0.4, 179.0), 64: (1.4, -178.0), 127: (1.9, -179.5)}
    found = phase.residuals(transistors)
    assert found[16] == pytest.approx(-1.5)
    assert found[64] == pytest.approx(1.5)


def test_a_fixed_top_word_is_kept():
    curve = s_curve(6.0)
    table = phase.choose_words(curve, linear_bank(), top=5)
    assert table[31] == 5
    assert table[4] > 5


def test_banked_table_takes_the_corrected_phase(tmp_path):
    table = tmp_path / "coira_pa.table"
    table.write_text("corner tt\ncode amplitude_v phase_deg ivddpa_ma ivdd_ma\n"
                     + "".join(f"{code} 1.0 {code * 0.1} 40 20\n" for code in range(128)))
    corrected = np.arange(128) * -0.2
    banked = phase.banked_table(table, linear_bank(1.0), tmp_path / "banked.table", corrected)
    rows = phase.table_rows(banked)
    assert rows[100] == (1.0, pytest.approx(-20.0))
    assert banked.read_text().splitlines()[-1].split()[3:] == ["40", "20"]
