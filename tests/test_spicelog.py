# ==============================================================================
# test_spicelog.py -- ngspice log reader tests
# ==============================================================================

import pytest

from pistil.spicelog import SpiceLogError, require, values

GOOD_LOG = """
Circuit: divider

No. of Data Rows : 232
  Measurements for Transient Analysis

trise               =   2.23543e-09 targ=  3.23543e-09 trig=  1.00000e-09
v(x)[10] = 4.500000e-01
i(vdn) = -1.25e-05
trise = 3.5e-09
"""


def test_known_log_parses():
    found = values(GOOD_LOG)
    assert found["trise"] == pytest.approx([2.23543e-09, 3.5e-09])
    assert found["v(x)[10]"] == pytest.approx([0.45])
    assert found["i(vdn)"] == pytest.approx([-1.25e-05])
    assert "no." not in found


def test_names_fold_case():
    assert values("TDelay = 1e-9\n")["tdelay"] == [1e-9]


@pytest.mark.parametrize(
    "line",
    [
        "tdelay = failed",
        "Error: measure  tnever  when(WHEN) : out of interval",
        " .meas tran tnever when v(x)=5 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
        "vout = nan",
        "vout = -inf",
    ],
)
def test_failure_lines_raise(line):
    with pytest.raises(SpiceLogError):
        values(GOOD_LOG + line + "\n")


def test_require_passes_present_names():
    found = values(GOOD_LOG)
    assert require(found, ["trise", "I(VDN)"]) is found


def test_require_names_missing():
    with pytest.raises(SpiceLogError, match="tfall"):
        require(values(GOOD_LOG), ["trise", "tfall"])


def test_non_text_raises():
    with pytest.raises(SpiceLogError):
        values(None)
