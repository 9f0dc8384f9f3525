# ==============================================================================
# test_logic_run.py -- logic bench runner, output reading and cases
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

DONE = "logic bench complete"
GOOD = """case params_at_top.txt: reference 352.0 mV, expected code 0, SAT 1
trim_code = 0
checks made: 759
failures = 3
logic bench complete
"""


# ------------------------------------------------------------------------------
# Output reading
# ------------------------------------------------------------------------------

def test_count_known_answer():
    assert logic_run.count(GOOD, "failures", DONE) == 3
    assert logic_run.count(GOOD.replace("failures = 3", "failures = 30"), "failures", DONE) == 30


def test_count_reads_its_own_name_only():
    text = GOOD.replace("trim_code = 0", "unknown_outputs = 7")
    assert logic_run.count(text, "failures", DONE) == 3
    assert logic_run.count(text, "unknown_outputs", DONE) == 7


@pytest.mark.parametrize(
    "text",
    [
        GOOD.replace("logic bench complete\n", ""),
        GOOD.replace("logic bench complete", "logic bench complete, almost"),
        GOOD.replace("failures = 3\n", ""),
        GOOD.replace("failures = 3", "failures = 3\nfailures = 0"),
        GOOD.replace("failures = 3", "failures = x"),
        GOOD.replace("failures = 3", "failures = -1"),
        GOOD.replace("failures = 3", "failures = 2.5"),
        GOOD.replace("failures = 3", "failures ="),
        "",
    ],
    ids=["no end", "garbled end", "missing", "twice", "unknown", "negative", "fraction",
         "empty value", "no output"],
)
def test_count_refuses_bad_output(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.count(text, "failures", DONE)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_trip_points_fall_with_the_code():
    trips = logic_run.TRIP_MV
    assert len(trips) == 8
    assert all(high > low for high, low in zip(trips, trips[1:]))


def test_cases_reach_every_code_and_both_ends():
    trips = logic_run.TRIP_MV
    found = logic_run.cases()
    for code in range(7):
        assert trips[code + 1] < found[f"inside_code{code}"] < trips[code]
    assert found["at_top"] == trips[0]
    assert found["at_bottom"] == trips[7]
    assert found["beyond_top"] > trips[0]
    assert found["beyond_bottom"] < trips[7]


def test_case_text_gives_each_parameter_once():
    text = logic_run.case_text("vdd_v 0.60\n", 301.0)
    pairs = [line.split() for line in text.splitlines() if line.strip()]
    names = [pair[0] for pair in pairs]
    assert len(names) == len(set(names)) == 10
    values = dict(pairs)
    assert float(values["ref_mv"]) == 301.0
    assert float(values["trip_mv_0"]) == logic_run.TRIP_MV[0]
    assert float(values["trip_mv_7"]) == logic_run.TRIP_MV[7]


def test_timing_files_leave_the_trim_to_the_cases():
    for path in logic_run.TIMINGS.values():
        text = logic_run.case_text(path.read_text(), 301.0)
        names = [line.split()[0] for line in text.splitlines()
                 if line.strip() and not line.startswith("#")]
        assert len(names) == len(set(names))
        assert sum(name.startswith("trip_mv_") for name in names) == 8
        assert names.count("ref_mv") == 1


# ------------------------------------------------------------------------------
# Runs that cannot start
# ------------------------------------------------------------------------------

def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_run.main() != 0


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_run.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logic_run.main() != 0
