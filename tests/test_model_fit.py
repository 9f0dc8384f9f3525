# ==============================================================================
# test_model_fit.py -- model parameter fit and the model's access equation
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pistil import model_fit, spicelog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEVELS = np.linspace(0.0, 0.6, 121)


def sweep_text(levels, currents):
    return "\n".join(f" {level:.10e}  {current:.10e} " for level, current in zip(levels, currents)) + "\n"


def known_logs():
    return (CASES / "model_dc_known.log").read_text(), (CASES / "model_replica_known.log").read_text()


# ------------------------------------------------------------------------------
# Discharge current
# ------------------------------------------------------------------------------

def test_constant_current_is_returned():
    currents = np.full_like(LEVELS, -2e-6)
    assert model_fit.discharge_current(LEVELS, currents, 0.55, 0.1) == pytest.approx(2e-6, rel=1e-6)


def test_linear_stack_gives_the_logarithmic_mean():
    # I = g V discharges from 0.5 V to 0.1 V in C ln(5) / g
    conductance = 1e-5
    currents = -conductance * LEVELS
    expected = (0.5 - 0.1) * conductance / np.log(5.0)
    assert model_fit.discharge_current(LEVELS, currents, 0.5, 0.1) == pytest.approx(expected, rel=1e-4)


def test_weaker_stack_gives_half_the_current():
    strong = model_fit.discharge_current(LEVELS, np.full_like(LEVELS, -4e-6), 0.55, 0.1)
    weak = model_fit.discharge_current(LEVELS, np.full_like(LEVELS, -2e-6), 0.55, 0.1)
    assert strong / weak == pytest.approx(2.0, rel=1e-6)


def test_current_into_the_line_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.discharge_current(LEVELS, np.full_like(LEVELS, 2e-6), 0.55, 0.1)


def test_swapped_swing_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.discharge_current(LEVELS, np.full_like(LEVELS, -2e-6), 0.1, 0.55)


def test_swing_outside_the_sweep_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.discharge_current(LEVELS, np.full_like(LEVELS, -2e-6), 0.7, 0.1)


def test_settled_low_at_the_balance_point():
    # leakage of 10 nA into the line, read stack of 1 uA/V
    currents = 1e-8 - 1e-6 * LEVELS
    assert model_fit.settled_low(LEVELS, currents) == pytest.approx(0.01, abs=1e-6)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_sweep_file_round_trip():
    levels, currents = model_fit.parse_sweep(sweep_text(LEVELS, -1e-6 * LEVELS))
    assert levels[-1] == pytest.approx(0.6)
    assert currents[-1] == pytest.approx(-6e-7)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1e-6\n 0.1\n 0.2 1e-6\n",
    " 0.0 1e-6\n 0.1 abc\n 0.2 1e-6\n",
    " 0.0 1e-6\n 0.2 1e-6\n 0.1 1e-6\n",
    " 0.0 1e-6\n 0.1 nan\n 0.2 1e-6\n",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(model_fit.FitError):
        model_fit.parse_sweep(text)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fitted(dc_log=None, replica_log=None):
    dc_known, replica_known = known_logs()
    cell = (LEVELS, 1e-8 - 2e-6 * np.ones_like(LEVELS))
    replica = (LEVELS, np.full_like(LEVELS, -8e-6))
    return model_fit.fit(0.55, 0.35, 0.0, dc_log or dc_known, replica_log or replica_known, cell, replica)


def test_fit_known_answers():
    params = fitted()
    assert params["replica_current_ua"] == pytest.approx(8.0, rel=1e-6)
    assert params["cell_current_ua"] == pytest.approx(1.99, rel=1e-6)
    assert params["rbl_high_mv"] == pytest.approx(550.0)
    assert params["replica_wl_ns"] == pytest.approx(30.0)
    assert params["trip_mv_7"] == pytest.approx(250.0)
    assert set(params) == set(model_fit.PARAMETERS)


def test_fit_missing_figure_fails():
    dc_known, _ = known_logs()
    without = "\n".join(line for line in dc_known.splitlines() if not line.startswith("trip_mv_3"))
    with pytest.raises(spicelog.SpiceLogError):
        fitted(dc_log=without)


def test_fit_failed_measure_fails():
    _, replica_known = known_logs()
    with pytest.raises(spicelog.SpiceLogError):
        fitted(replica_log=replica_known + "detect_mv = failed\n")


def test_fit_figure_printed_twice_fails():
    _, replica_known = known_logs()
    with pytest.raises(model_fit.FitError):
        fitted(replica_log=replica_known + "latch_ns = 2.1e+01\n")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_access_error_in_both_directions():
    assert model_fit.access_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model_fit.access_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model_fit.access_error_pct(100.0, 90.0) == pytest.approx(100.0 / 9.0)


@pytest.mark.parametrize("model_ns, transistor_ns", [(0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)])
def test_access_error_rejects_bad_times(model_ns, transistor_ns):
    with pytest.raises(model_fit.FitError):
        model_fit.access_error_pct(model_ns, transistor_ns)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def run_model(tmp_path, params_text):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model tests"
    binary = tmp_path / "model_tb.vvp"
    sources = [ROOT / "benches" / "model" / "model_tb.sv", ROOT / "model" / "pistil_model.sv", ROOT / "logic" / "pistil_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources], check=True)
    params = tmp_path / "params.txt"
    params.write_text(params_text)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)


def test_model_access_equation(tmp_path):
    # 30 ns + 300 fF x 400 mV / 6 uA + 15 ns + 10 ns
    result = run_model(tmp_path, (CASES / "model_params_hand.txt").read_text())
    assert result.returncode == 0
    found = spicelog.values(result.stdout)
    assert found["access_ns"][0] == pytest.approx(75.0, rel=1e-6)
    assert found["model_read_errors"][0] == 0
    assert found["trim_code"][0] == 3


def test_model_slower_replica_is_later(tmp_path):
    # half the replica current doubles its 20 ns fall
    text = (CASES / "model_params_hand.txt").read_text().replace("replica_current_ua   6", "replica_current_ua   3")
    found = spicelog.values(run_model(tmp_path, text).stdout)
    assert found["access_ns"][0] == pytest.approx(95.0, rel=1e-6)


def test_model_missing_parameter_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "model_params_hand.txt").read_text().splitlines()
                     if not line.startswith("latch_ns"))
    result = run_model(tmp_path, text)
    assert result.returncode != 0
    assert "latch_ns missing" in result.stdout


def test_model_garbled_parameter_fails(tmp_path):
    text = (CASES / "model_params_hand.txt").read_text() + "ref_mv abc\n"
    assert run_model(tmp_path, text).returncode != 0


def test_model_repeated_parameter_fails(tmp_path):
    text = (CASES / "model_params_hand.txt").read_text() + "latch_ns 12\n"
    result = run_model(tmp_path, text)
    assert result.returncode != 0
    assert "given twice" in result.stdout
