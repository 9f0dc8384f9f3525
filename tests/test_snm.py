# ==============================================================================
# test_snm.py -- butterfly SNM tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pistil.snm import hold_snm, main, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLY = 0.6
SWEEP = np.linspace(0.0, SUPPLY, 6001)


# ------------------------------------------------------------------------------
# Model inverters
# ------------------------------------------------------------------------------

def step(trip):
    return SWEEP, np.where(SWEEP < trip, SUPPLY, 0.0)


def linear(gain, trip=SUPPLY / 2):
    return SWEEP, np.clip(trip - gain * (SWEEP - trip), 0.0, SUPPLY)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_steps_give_half_supply():
    snm, lobe1, lobe2 = hold_snm(step(SUPPLY / 2), step(SUPPLY / 2))
    assert snm == pytest.approx(SUPPLY / 2, rel=0.01)
    assert lobe1 == pytest.approx(lobe2, rel=0.01)


def test_weak_a_gives_smaller_lobe2():
    # A trips at 0.2 V, B at 0.3 V: the Q-high lobe is 0.2 V tall
    snm, lobe1, lobe2 = hold_snm(step(0.2), step(0.3))
    assert lobe1 == pytest.approx(0.3, rel=0.01)
    assert lobe2 == pytest.approx(0.2, rel=0.01)
    assert snm == pytest.approx(0.2, rel=0.01)


def test_weak_b_swaps_the_lobes():
    snm, lobe1, lobe2 = hold_snm(step(0.3), step(0.2))
    assert lobe1 == pytest.approx(0.2, rel=0.01)
    assert lobe2 == pytest.approx(0.3, rel=0.01)
    assert snm == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0])
def test_linear_gain_matches_analysis(gain):
    # clipped linear inverters: SNM = (V/2)(1 - 1/gain)
    expected = SUPPLY / 2 * (1 - 1 / gain)
    snm, lobe1, lobe2 = hold_snm(linear(gain), linear(gain))
    assert snm == pytest.approx(expected, rel=0.01)
    assert lobe1 == pytest.approx(expected, rel=0.01)
    assert lobe2 == pytest.approx(expected, rel=0.01)


def test_ripple_at_the_trip_keeps_whole_lobes():
    # At gain 2 a ripple of slope 2.6 on B adds two crossings near the trip.
    vin, vout = linear(2.0)
    ripple = np.where(np.abs(vin - SUPPLY / 2) < 0.02,
                      2.6 * 0.01 / (2 * np.pi) * np.sin(2 * np.pi * (vin - SUPPLY / 2) / 0.01),
                      0.0)
    expected = SUPPLY / 2 * (1 - 1 / 2.0)
    for pair in [(linear(2.0), (vin, vout + ripple)), ((vin, vout + ripple), linear(2.0))]:
        snm, lobe1, lobe2 = hold_snm(*pair)
        assert snm == pytest.approx(expected, rel=0.01)
        assert lobe1 == pytest.approx(lobe2, rel=0.01)


def test_descending_sweep_gives_same_answer():
    vin, vout = step(0.2)
    assert hold_snm((vin[::-1], vout[::-1]), step(0.3)) == pytest.approx(
        hold_snm(step(0.2), step(0.3)))


# ------------------------------------------------------------------------------
# Monostable pairs
# ------------------------------------------------------------------------------

def test_gain_below_one_is_monostable():
    assert hold_snm(linear(0.5), linear(0.5)) == (0.0, 0.0, 0.0)


def test_stuck_low_inverter_is_monostable():
    stuck = (SWEEP, np.zeros_like(SWEEP))
    for pair in [(step(0.3), stuck), (stuck, step(0.3))]:
        snm, lobe1, lobe2 = hold_snm(*pair)
        assert (snm, lobe1, lobe2) == (0.0, 0.0, 0.0)


def test_low_swing_inverter_is_monostable():
    # B never drives QB above 0.15 V, so the Q-low state cannot hold
    weak = linear(2.0, trip=0.05)
    assert hold_snm(step(0.3), weak) == (0.0, 0.0, 0.0)
    assert hold_snm(weak, step(0.3)) == (0.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "vtc_a",
    [
        (np.array([0.0, 0.3, np.nan]), np.array([0.6, 0.3, 0.0])),
        (np.array([0.0, 0.6]), np.array([0.6, 0.0])),
        (np.array([0.0, 0.3, 0.6]), np.array([0.6, 0.0])),
        (np.array(["a", "b", "c"]), np.array([0.6, 0.3, 0.0])),
        (SWEEP, SWEEP * 2),
        None,
    ],
)
def test_bad_curve_raises(vtc_a):
    with pytest.raises(ValueError):
        hold_snm(vtc_a, step(0.3))


# ------------------------------------------------------------------------------
# wrdata files and command
# ------------------------------------------------------------------------------

def write_curve(path, vtc):
    vin, vout = vtc
    path.write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(vin, vout)))


def test_wrdata_case_parses():
    # written by ngspice: a 1 V divider swept 0 to 1 V in 0.25 V steps
    sweep, value = read_wrdata(CASES / "wrdata_divider.txt")
    assert sweep == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert value == pytest.approx(sweep / 2)


@pytest.mark.parametrize(
    "text",
    ["", " 0.0 0.6\n 0.3 0.3\n", " 0.0 0.6\n 0.3\n 0.6 0.0\n",
     " 0.0 0.6\n 0.3 x\n 0.6 0.0\n", " 0.0 0.6 1\n 0.3 0.3 1\n 0.6 0.0 1\n"],
)
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path / "a.txt", step(0.2))
    write_curve(tmp_path / "b.txt", step(0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert main(["a.txt", "b.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    numbers = [float(line.split(" = ")[1]) for line in lines]
    assert names == ["hold_snm_mv", "snm_lobe1_mv", "snm_lobe2_mv"]
    assert numbers == pytest.approx([200.0, 300.0, 200.0], rel=0.01)


def test_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path / "a.txt", step(0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["a.txt", "absent.txt"]) != 0
    assert "absent.txt" in capsys.readouterr().err


def test_command_fails_on_garbled_file(tmp_path):
    write_curve(tmp_path / "a.txt", step(0.3))
    (tmp_path / "b.txt").write_text("Error: no such vector\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "pistil.snm", "a.txt", "b.txt"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "b.txt" in result.stderr
    assert "hold_snm_mv" not in result.stdout


def test_symmetric_cell_case_has_equal_lobes():
    # ngspice butterfly of the bit cell's storage inverters at tt, 0.6 V
    a = read_wrdata(CASES / "snm_bitcell_tt_a.txt")
    b = read_wrdata(CASES / "snm_bitcell_tt_b.txt")
    snm, lobe1, lobe2 = hold_snm(a, b)
    assert lobe1 == pytest.approx(lobe2, rel=0.02)
    assert 0.1 < snm < 0.3
