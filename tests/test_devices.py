# ==============================================================================
# test_devices.py -- channel-length sweep tests
# ==============================================================================

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from pistil import devices
from pistil.devices import (SweepError, best_ratio_length, bias_deck, cell_leakage,
                            op_currents, parse_wrdata, rule_choice, threshold,
                            threshold_deck)
from pistil.spicelog import SpiceLogError

ROOT = Path(__file__).resolve().parents[1]

OP_LOG = """
Circuit: sg13_lv on current

Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1
i(vdn0130) = -3.16581e-06
i(vdp0130) = 2.031895e-06
"""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_op_currents_in_requested_order():
    currents = op_currents(OP_LOG, ["i(vdp0130)", "i(vdn0130)"])
    assert currents == pytest.approx([2.031895e-06, -3.16581e-06])


@pytest.mark.parametrize(
    "extra, error",
    [
        ("Error: unknown subckt: xn0130 dn0130 gn 0 0 sg13_lv_nmos\n", SpiceLogError),
        ("Note: Transient op started\n", SweepError),
        ("Warning: source stepping failed\n", SweepError),
        ("i(vdn0130) = -3.2e-06\n", SweepError),
    ],
)
def test_op_log_failures(extra, error):
    with pytest.raises(error):
        op_currents(OP_LOG + extra, ["i(vdn0130)", "i(vdp0130)"])


def test_op_currents_missing_value():
    with pytest.raises(SpiceLogError, match="vdn0150"):
        op_currents(OP_LOG, ["i(vdn0130)", "i(vdn0150)"])


WRDATA = (
    " 0.00000000e+00 -1.00000000e-12  0.00000000e+00  2.00000000e-12 \n"
    " 1.00000000e-01 -1.00000000e-10  1.00000000e-01  2.00000000e-10 \n"
    " 2.00000000e-01 -1.00000000e-08  2.00000000e-01  2.00000000e-08 \n"
)


def test_wrdata_known_text():
    sweep, currents = parse_wrdata(WRDATA, 2)
    assert sweep == pytest.approx([0.0, 0.1, 0.2])
    assert currents[:, 0] == pytest.approx([-1e-12, -1e-10, -1e-8])
    assert currents[:, 1] == pytest.approx([2e-12, 2e-10, 2e-8])


@pytest.mark.parametrize(
    "text",
    [
        "",
        WRDATA.splitlines()[0] + "\n",
        WRDATA + " 3.0e-01 -1.0e-06 3.0e-01\n",
        WRDATA.replace("-1.00000000e-10", "nan"),
        WRDATA.replace("-1.00000000e-10", "garbage"),
        WRDATA.replace(" 1.00000000e-01  2.0", " 1.50000000e-01  2.0"),
    ],
)
def test_wrdata_bad_text_raises(text):
    with pytest.raises(SweepError):
        parse_wrdata(text, 2)


# ------------------------------------------------------------------------------
# Threshold and choices
# ------------------------------------------------------------------------------

def test_threshold_of_exponential():
    # I = 1 pA exp(V / 40 mV) reaches 100 nA at 40 mV ln(1e5)
    vgs = np.arange(0.0, 0.8, 0.01)
    current = 1e-12 * np.exp(vgs / 0.04)
    expected = 0.04 * np.log(1e5)
    assert threshold(vgs, current, 1e-7) == pytest.approx(expected, abs=1e-6)
    assert threshold(vgs, -current, 1e-7) == pytest.approx(expected, abs=1e-6)
    assert threshold(vgs, current, 2e-7) == pytest.approx(expected + 0.04 * np.log(2),
                                                          abs=1e-6)


@pytest.mark.parametrize(
    "current, level",
    [
        (np.full(5, 1e-6), 1e-7),
        (np.full(5, 1e-9), 1e-7),
        (np.logspace(-12, -5, 5), 0.0),
        (np.logspace(-12, -5, 4), 1e-7),
    ],
)
def test_threshold_bad_input_raises(current, level):
    with pytest.raises(SweepError):
        threshold(np.linspace(0, 0.8, 5), current, level)


def row(kind, length, ratio):
    return {"type": kind, "length_um": length, "ratio": ratio}


def test_best_ratio_in_either_order():
    rows = [row("nmos", 0.13, 5e3), row("nmos", 0.15, 7e3), row("pmos", 0.5, 9e3),
            row("pmos", 1.0, 1.1e4)]
    assert best_ratio_length(rows, "nmos") == 0.15
    assert best_ratio_length(rows[::-1], "nmos") == 0.15
    assert best_ratio_length(rows, "pmos") == 1.0
    assert best_ratio_length(rows[::-1], "pmos") == 1.0
    with pytest.raises(SweepError):
        best_ratio_length(rows, "nokit")


def leak(role, length, picoamps):
    return {"role": role, "width_um": 0.2, "length_um": length, "leak_a": picoamps * 1e-12}


CELL = [leak("pd", 0.13, 150), leak("pu", 0.5, 70), leak("pu", 1.0, 30),
        leak("wa", 0.13, 130), leak("wa", 0.18, 350), leak("wa", 0.25, 820)]


def test_cell_leakage_sums_one_device_a_role():
    assert cell_leakage(CELL, {"pd": 0.13, "pu": 0.5, "wa": 0.18}) == pytest.approx(570e-12)
    with pytest.raises(SweepError):
        cell_leakage(CELL, {"pd": 0.15})


def test_rule_choice_in_either_order():
    for cell in (CELL, CELL[::-1]):
        assert rule_choice(cell, 540e-12) == {"pd": 0.13, "pu": 1.0, "wa": 0.18}
        assert rule_choice(cell, 500e-12) == {"pd": 0.13, "pu": 1.0, "wa": 0.13}
        assert rule_choice(cell, 100e-12)["wa"] is None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_decks_carry_corner_and_junctions():
    deck = threshold_deck()
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 27" in deck
    deck, names = bias_deck("off", "ff", 70, 0.0, 0.35)
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".temp 70" in deck
    assert len(names) == 2 * len(devices.LENGTHS_UM)
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == len(names)
    for line in instances:
        assert all(f" {key}=" in line for key in ("as", "ad", "ps", "pd"))
        assert " m=" not in line
    assert "Vdp0130 dp0130 0 -0.35" in deck
    assert "Vdn1000 dn1000 0 0.35" in deck


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(devices, "KIT", "nokit")
    with pytest.raises(SweepError, match="nokit"):
        devices.sweep()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SweepError, match="PDK_ROOT"):
        devices.sweep()


# ------------------------------------------------------------------------------
# Whole sweep
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def command_output():
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "pistil.devices"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    elapsed = time.monotonic() - start
    assert result.returncode == 0, result.stderr
    return result.stdout, elapsed


def table(output):
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] in ("nmos", "pmos"):
            rows[fields[0], float(fields[1])] = [float(field) for field in fields[2:]]
    return rows


def test_sweep_is_quick(command_output):
    assert command_output[1] < 20


def test_sweep_table_is_complete(command_output):
    rows = table(command_output[0])
    assert len(rows) == 2 * len(devices.LENGTHS_UM)
    for vth_mv, ion, ioff, ratio in rows.values():
        assert 150 < vth_mv < 700
        assert ion > 0 and ioff > 0
        assert ratio == pytest.approx(ion * 1e-6 / (ioff * 1e-12), rel=0.01)
    for name in ("nmos_best_ratio_l_um", "pmos_best_ratio_l_um", "cell_leak_pa"):
        assert re.search(rf"^{name} = [0-9.]+$", command_output[0], re.MULTILINE)


def test_nmos_reverse_short_channel_effect(command_output):
    rows = table(command_output[0])
    assert rows["nmos", 0.35][1] > rows["nmos", 0.13][1]


def test_pmos_off_current_falls_with_length(command_output):
    rows = table(command_output[0])
    leakage = [rows["pmos", length][2] for length in devices.LENGTHS_UM]
    assert all(np.diff(leakage) < 0)
