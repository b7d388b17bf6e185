import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import power_split  # noqa: E402
from variant import VariantError, missed_rows, read_log  # noqa: E402

DRIVER = """.subckt coira_driver RFP RFN SLEEP SLEEP_B CARP CARN VDD VSS
XMN1P S1P RFP NANDMID VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15
XMP1P S1P RFP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18
XMP1N S1N RFN NORMID VDD sky130_fd_pr__pfet_01v8 W=36 L=0.18   $ series pair
XMP5N CARN S3N VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=0.18
XMX4D CARP CARN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.18
.ends
"""


def record(path, columns, stop=7e-9, step=0.05e-9):
    time = np.arange(0, stop + step / 2, step)
    names = ["time", *columns]
    rows = [" ".join(names)]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{value:.6e}" for value in [moment] + [columns[name](moment) for name in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


# NETLIST

def test_vdd_terminals_move_to_their_block():
    text, groups = power_split.split_devices(DRIVER, power_split.driver_group, "VSPLIT_")
    assert groups == ["s1", "s4", "x4"]
    lines = text.splitlines()
    assert lines[1:4] == ["VSPLIT_S1 VDD VDD_S1 0", "VSPLIT_S4 VDD VDD_S4 0", "VSPLIT_X4 VDD VDD_X4 0"]
    assert "XMP1P S1P RFP VDD_S1 VDD_S1 sky130_fd_pr__pfet_01v8 W=20 L=0.18" in lines
    assert "XMP1N S1N RFN NORMID VDD_S1 sky130_fd_pr__pfet_01v8 W=36 L=0.18 $ series pair" in lines
    assert "XMN1P S1P RFP NANDMID VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15" in lines


def test_device_of_no_block_fails():
    with pytest.raises(VariantError):
        power_split.split_devices(DRIVER.replace("XMX4D", "XMQ4D"), power_split.driver_group, "VSPLIT_")


def test_core_instances():
    assert power_split.core_group("XPDN31") == "pdn31"
    assert power_split.core_group("XBIAS") == "bias"
    assert power_split.core_group("XCD12") is None
    assert power_split.core_group("XDAMPING") is None
    assert power_split.core_group("XMSTOP") is None
    with pytest.raises(VariantError):
        power_split.core_group("XLOGIC")


# CODES

def test_selected_cells():
    assert power_split.selected_cells(16) == [0, 1, 2, 3]
    assert power_split.selected_cells(127) == list(range(33))
    assert power_split.selected_cells(2) == [31]
    assert power_split.selected_cells(5) == [0, 32]
    with pytest.raises(ValueError):
        power_split.selected_cells(128)


# POWER

def test_block_power_takes_the_last_window(tmp_path):
    last = 7e-9 - measure.PA_PERIODS / measure.F0
    path = record(tmp_path / "split.txt", {
        "vdd_v": lambda t: 1.8,
        "split_a": lambda t: 1e-3,
        "split_b": lambda t: 2e-3 if t > last else -5e-3,
    })
    power = power_split.block_power(path, ["a", "b"])
    assert power["a"] == pytest.approx(1.8, rel=1e-3)
    assert power["b"] == pytest.approx(3.6, rel=2e-2)


def test_block_power_missing_column_fails(tmp_path):
    path = record(tmp_path / "split.txt", {"vdd_v": lambda t: 1.8, "split_a": lambda t: 1e-3})
    with pytest.raises(measure.MeasureError):
        power_split.block_power(path, ["a", "b"])


def test_rows_split_selected_from_unselected():
    powers = {}
    for code, scale in ((127, 1.0), (16, 2.0)):
        values = {group: 0.0 for group, _ in power_split.DRIVER_LABELS}
        values["s4"] = 5.0 * scale
        values["x4"] = 1.0 * scale
        values.update({f"pd{side}{cell}": 0.1 * (cell + 1) for side in "pn" for cell in range(33)})
        values["bias"] = 0.2
        powers[code] = values
    rows = dict(power_split.table_rows(powers, {127: 200.0, 16: 100.0}))
    assert rows["driver, all"] == pytest.approx([6.0, 12.0])
    assert rows["pre-drivers of selected cells"][0] == pytest.approx(2 * 0.1 * sum(range(1, 34)))
    assert rows["pre-drivers of unselected cells"][0] == 0
    assert rows["pre-drivers of selected cells"][1] == pytest.approx(2 * 0.1 * (1 + 2 + 3 + 4))
    assert rows["pre-drivers of unselected cells"][1] == pytest.approx(2 * 0.1 * sum(range(5, 34)))
    blocks = 6.0 + 2 * 0.1 * sum(range(1, 34)) + 0.2
    assert rows[power_split.REMAINDER][0] == pytest.approx(200.0 - blocks)


# DOC

def test_section_replaced_and_the_next_kept(tmp_path):
    doc = tmp_path / "power.md"
    doc.write_text("# Power\n\nDesign.\n\n## VDD power by block\n\nold table\n\n## Levers\n\nkept\n")
    rows = [("driver, all", [1.0, 2.0])]
    figures = {"pout_dbm": 15.0, "supply_mw": 110.0, "vddpa_mw": 70.0, "vdd_mw": 40.0}
    power_split.write_section(doc, rows, {127: 0.5, 16: 0.01}, "pa at tt, commit abc", figures)
    text = doc.read_text()
    assert "old table" not in text
    assert "| driver, all | 1.00 | 2.00 |" in text
    assert text.startswith("# Power\n\nDesign.\n\n## VDD power by block\n")
    assert text.endswith("## Levers\n\nkept\n")


def test_section_without_heading_fails(tmp_path):
    doc = tmp_path / "power.md"
    doc.write_text("# Power\n")
    with pytest.raises(VariantError):
        power_split.write_section(doc, [], {127: 0, 16: 0}, "run", {})


# LOG

def test_read_log(tmp_path):
    log = tmp_path / "pa.log"
    log.write_text("pa ss_hot: pout_dbm=12.9, vdd_mw=40.5\npa tt: pout_dbm=15.6, vdd_mw=48.8\n")
    assert read_log(log, "pa", "tt") == {"pout_dbm": 15.6, "vdd_mw": 48.8}
    assert read_log(log, "pa", "ss_hot")["pout_dbm"] == 12.9
    with pytest.raises(VariantError):
        read_log(log, "pa", "ff_hot")
    log.write_text("pa tt: ngspice: measure failed\n")
    with pytest.raises(VariantError):
        read_log(log, "pa", "tt")
    with pytest.raises(VariantError):
        read_log(tmp_path / "none.log", "pa", "tt")


def test_missed_rows(tmp_path):
    log = tmp_path / "pa.log"
    log.write_text("pa tt: supply_mw=120.4\n"
                   "row pout, met on the schematic: 15.66 dBm (at least 12) at tt\n"
                   "row supply_power, missed on the schematic: 120.4 mW (at most 120) at tt\n")
    assert missed_rows(log) == ["row supply_power, missed on the schematic: 120.4 mW (at most 120) at tt"]
    log.write_text("pa tt: supply_mw=110.0\nrow supply_power, met on the schematic: 110 mW (at most 120) at tt\n")
    assert missed_rows(log) == []
