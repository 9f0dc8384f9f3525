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
# Read path waveforms
# ------------------------------------------------------------------------------

VDD = 0.55
GRID = np.arange(0.0, 1110e-9, 0.25e-9)
FALLS = (126e-9, 376e-9, 626e-9, 876e-9)
RISES = (251e-9, 501e-9, 751e-9, 1001e-9)


def pulse(start, stop, low=0.0, high=VDD):
    """Rises through half supply at start and falls through it at stop, 1 ns edges."""
    return np.interp(GRID, [0, start - 0.5e-9, start + 0.5e-9, stop - 0.5e-9, stop + 0.5e-9, 1.0],
                     [low, low, high, high, low, low])


def steps(crossings_s, first):
    """Starts at first and changes level through half supply at each time, 1 ns edges."""
    points = [(0.0, first)]
    level = first
    for time in crossings_s:
        points += [(time - 0.5e-9, level), (time + 0.5e-9, VDD - level)]
        level = VDD - level
    points.append((1.0, level))
    return np.interp(GRID, *zip(*points))


def read_waves(decode=(30, 30), replica=(40, 40), detect=(80, 80), strobe=(12, 12), latch=(20, 20),
               address=(10, 10), dout_first=VDD):
    """Waves of the access run with stage delays in ns for the two timed reads."""
    ns = 1e-9
    clock = steps(sorted(FALLS + RISES), VDD)
    reads = (FALLS[2], FALLS[3])
    ends = (RISES[2] + 3e-9, RISES[3] + 3e-9)
    waves = {"v(clk)": clock}
    waves["v(rwl63)"] = pulse(reads[0] + decode[0] * ns, ends[0])
    waves["v(rwl62)"] = pulse(reads[1] + decode[1] * ns, ends[1])
    waves["v(xrep.rwl)"] = pulse(reads[0] + replica[0] * ns, ends[0]) + pulse(reads[1] + replica[1] * ns, ends[1])
    waves["v(xrep.det)"] = pulse(reads[0] + detect[0] * ns, ends[0]) + pulse(reads[1] + detect[1] * ns, ends[1])
    strobes = [reads[index] + (detect[index] + strobe[index]) * ns for index in (0, 1)]
    waves["v(strobe)"] = pulse(strobes[0], ends[0]) + pulse(strobes[1], ends[1])
    waves["v(dout)"] = steps([strobes[index] + latch[index] * ns for index in (0, 1)], dout_first)
    waves["v(a0q)"] = steps([RISES[1] + address[0] * ns, RISES[2] + address[1] * ns], 0.0)
    return waves


def wrdata_text(waves):
    names = list(waves)
    lines = [" time " + " ".join(names)]
    for index, time in enumerate(GRID):
        lines.append(f" {time:.10e} " + " ".join(f"{waves[name][index]:.10e}" for name in names))
    return "\n".join(lines) + "\n"


def timing(waves):
    return model_fit.read_path_timing(GRID, waves, VDD)


def test_read_path_known_answers():
    found = timing(read_waves())
    assert found["decode_ns"] == pytest.approx(30.0, abs=1e-6)
    assert found["replica_wl_ns"] == pytest.approx(40.0, abs=1e-6)
    assert found["strobe_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["latch_ns"] == pytest.approx(20.0, abs=1e-6)
    assert found["access_transistor_ns"] == pytest.approx(112.0, abs=1e-6)
    assert found["address_ns"] == pytest.approx(10.0, abs=1e-6)
    assert set(found) == set(model_fit.READ_PATH_FIGURES)


@pytest.mark.parametrize("first, second", [(20, 26), (26, 20)])
def test_read_path_takes_the_worst_read(first, second):
    found = timing(read_waves(decode=(first, second), latch=(first, second), address=(first / 2, second / 2)))
    assert found["decode_ns"] == pytest.approx(26.0, abs=1e-6)
    assert found["latch_ns"] == pytest.approx(26.0, abs=1e-6)
    assert found["access_transistor_ns"] == pytest.approx(80.0 + 12.0 + 26.0, abs=1e-6)
    assert found["address_ns"] == pytest.approx(13.0, abs=1e-6)


def test_read_path_dout_after_the_rising_edge_is_timed():
    # 80 + 12 + 60 ns ends 27 ns into the next precharge half
    found = timing(read_waves(latch=(60, 20)))
    assert found["access_transistor_ns"] == pytest.approx(152.0, abs=1e-6)


def test_read_path_run_ending_inside_a_read_fails():
    waves = read_waves()
    short = GRID < 1050e-9
    with pytest.raises(model_fit.FitError):
        model_fit.read_path_timing(GRID[short], {name: wave[short] for name, wave in waves.items()}, VDD)


def test_read_path_round_trip_through_wrdata():
    times, waves = model_fit.parse_waves(wrdata_text(read_waves()), model_fit.ACCESS_WAVES)
    assert model_fit.read_path_timing(times, waves, VDD)["access_transistor_ns"] == pytest.approx(112.0, abs=1e-6)


def test_read_path_dout_in_the_wrong_direction_fails():
    # DOUT low before the read of the row that holds 0, so it rises there
    with pytest.raises(model_fit.FitError):
        timing(read_waves(dout_first=0.0))


def test_read_path_dout_before_the_strobe_fails():
    with pytest.raises(model_fit.FitError):
        timing(read_waves(latch=(-5, 20)))


def test_read_path_dout_moving_twice_fails():
    waves = read_waves()
    waves["v(dout)"] = waves["v(dout)"] - pulse(FALLS[2] + 10e-9, FALLS[2] + 20e-9)
    with pytest.raises(model_fit.FitError):
        timing(waves)


def test_read_path_missing_strobe_fails():
    waves = read_waves()
    waves["v(strobe)"] = np.zeros_like(GRID)
    with pytest.raises(model_fit.FitError):
        timing(waves)


def test_crossing_edges_are_not_swapped():
    wave = pulse(100e-9, 300e-9)
    assert model_fit.crossings(GRID, wave, VDD / 2, "rise", 0, 1) == [pytest.approx(100e-9, abs=1e-15)]
    assert model_fit.crossings(GRID, wave, VDD / 2, "fall", 0, 1) == [pytest.approx(300e-9, abs=1e-15)]
    with pytest.raises(model_fit.FitError):
        model_fit.crossings(GRID, wave, VDD / 2, "cross", 0, 1)


@pytest.mark.parametrize("text", [
    "",
    " v(clk) v(dout)\n 0 0 0\n 1 0 0\n 2 0 0\n",
    " time v(clk)\n 0 0\n 1 0\n 2 0\n",
    " time v(clk) v(dout)\n 0 0 0\n 1 0\n 2 0 0\n",
    " time v(clk) v(dout)\n 0 0 0\n 1 abc 0\n 2 0 0\n",
    " time v(clk) v(dout)\n 0 0 0\n 2 0 0\n 1 0 0\n",
    " time v(clk) v(dout)\n 0 0 0\n 1 nan 0\n 2 0 0\n",
    " time v(clk) v(dout)\n 0 0 0\n 1 0 0\n",
])
def test_garbled_waves_fail(text):
    with pytest.raises(model_fit.FitError):
        model_fit.parse_waves(text, ("v(clk)", "v(dout)"))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

READ_PATH = {"decode_ns": 32.0, "replica_wl_ns": 44.0, "strobe_ns": 12.5, "latch_ns": 21.0, "address_ns": 9.0,
             "access_transistor_ns": 115.0}


def fitted(dc_log=None, replica_log=None, read_path=None):
    dc_known, replica_known = known_logs()
    cell = (LEVELS, 1e-8 - 2e-6 * np.ones_like(LEVELS))
    replica = (LEVELS, np.full_like(LEVELS, -8e-6))
    return model_fit.fit(0.55, 0.35, 0.0, dc_log or dc_known, replica_log or replica_known, cell, replica,
                         READ_PATH if read_path is None else read_path)


def test_fit_known_answers():
    params = fitted()
    assert params["replica_current_ua"] == pytest.approx(8.0, rel=1e-6)
    assert params["cell_current_ua"] == pytest.approx(1.99, rel=1e-6)
    assert params["rbl_high_mv"] == pytest.approx(550.0)
    assert params["trip_mv_7"] == pytest.approx(250.0)
    assert params["detect_mv"] == pytest.approx(50.0)
    assert set(params) == set(model_fit.PARAMETERS)


def test_fit_takes_the_read_path_delays():
    params = fitted()
    assert params["decode_ns"] == pytest.approx(32.0)
    assert params["replica_wl_ns"] == pytest.approx(44.0)
    assert params["strobe_ns"] == pytest.approx(12.5)
    assert params["latch_ns"] == pytest.approx(21.0)


@pytest.mark.parametrize("name, value", [("latch_ns", None), ("decode_ns", 0.0), ("strobe_ns", -3.0),
                                         ("replica_wl_ns", float("nan"))])
def test_fit_bad_read_path_fails(name, value):
    read_path = dict(READ_PATH)
    if value is None:
        del read_path[name]
    else:
        read_path[name] = value
    with pytest.raises(model_fit.FitError):
        fitted(read_path=read_path)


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
        fitted(replica_log=replica_known + "detect_mv = 5.1e+01\n")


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
