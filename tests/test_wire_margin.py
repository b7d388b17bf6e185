import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wire_margin  # noqa: E402

CORE = """CWCP CARP VSS 60f   $ estimate, 300 um of met2
CWGN3 GATEN3 VSS 3f
CDECAP VDD VSS 1p
CW2P S2P VSS 2.5f
"""


def test_wires_doubled_and_others_kept():
    text, changed = wire_margin.double_wires(CORE)
    assert changed == ["CWCP", "CWGN3", "CW2P"]
    assert "CWCP CARP VSS 120f   $ estimate, 300 um of met2" in text
    assert "CWGN3 GATEN3 VSS 6f" in text
    assert "CW2P S2P VSS 5f" in text
    assert "CDECAP VDD VSS 1p" in text


def test_wire_total():
    assert wire_margin.wire_total(CORE) == pytest.approx(65.5e-15)
    doubled, _ = wire_margin.double_wires(CORE)
    assert wire_margin.wire_total(doubled) == pytest.approx(131e-15)


def test_project_counts():
    for name, count in wire_margin.WIRES.items():
        _, changed = wire_margin.double_wires((ROOT / name).read_text())
        assert len(changed) == count, name


def test_doc_names_the_missed_row(tmp_path):
    figures = {name: 1.0 for name, _ in wire_margin.FIGURES}
    figures["supply_mw"] = 120.4
    doc = tmp_path / "wire_margin.md"
    wire_margin.write_doc(doc, figures, 332e-15, "commit abc",
                          ["row supply_power, missed on the schematic: 120.4 mW (at most 120) at tt"])
    text = doc.read_text()
    assert "The run misses supply_power." in text
    assert "| supply power at code 127 (mW) | 120.40 |" in text
    assert "0.332 pF" in text
    wire_margin.write_doc(doc, figures, 332e-15, "commit abc", [])
    assert "Every row of the pa bench is met." in doc.read_text()
