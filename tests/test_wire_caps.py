# ==============================================================================
# test_wire_caps.py -- line capacitance of the extracted tile
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wire_caps  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "wire_caps_known.spice"


def rows():
    return {row[0]: row for row in wire_caps.summary(*wire_caps.line_capacitance(KNOWN.read_text()))}


def test_units_are_read():
    assert wire_caps.farads("16f") == pytest.approx(16e-15)
    assert wire_caps.farads("0.016p") == pytest.approx(16e-15)
    assert wire_caps.farads("1.6e-14") == pytest.approx(16e-15)


def test_a_coupling_capacitor_counts_whole_on_both_lines():
    supply, coupling = wire_caps.line_capacitance(KNOWN.read_text())
    assert coupling["RWL0"] == pytest.approx(16)
    assert coupling["WWL0"] == pytest.approx(16)
    assert supply["RWL0"] == pytest.approx(16)
    assert "x0_q" not in supply and "x0_q" not in coupling


def test_lines_are_averaged_and_divided_by_sixteen_cells():
    name, lines, mean, to_supply, to_signal, least, most = rows()["RWL"]
    # RWL0 32 fF (16 to VSS, 16 to WWL0), RWL1 8 fF
    assert lines == 2
    assert mean == pytest.approx(20)
    assert to_supply == pytest.approx(12 / 16)
    assert to_signal == pytest.approx(8 / 16)
    assert (least, most) == (pytest.approx(8), pytest.approx(32))


def test_the_least_and_most_do_not_follow_the_net_order():
    # here the larger line comes second (WWL0 16 fF, WWL1 32 fF); for RWL it came first
    name, lines, mean, to_supply, to_signal, least, most = rows()["WWL"]
    assert (least, most) == (pytest.approx(16), pytest.approx(32))
    assert to_supply == pytest.approx(16 / 16)


def test_every_supply_counts_as_a_supply():
    name, lines, mean, to_supply, to_signal, least, most = rows()["RBL"]
    assert to_signal == 0
    assert mean == pytest.approx(16)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        wire_caps.line_capacitance("C0 RWL0 VSS sixteen\n")


def test_a_short_capacitor_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        wire_caps.line_capacitance("* title\nC0 RWL0 VSS\n")


def test_a_missing_line_kind_fails():
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if "VGC" not in line)
    with pytest.raises(ValueError, match="no VGC line"):
        wire_caps.summary(*wire_caps.line_capacitance(text))


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "wire_caps.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
