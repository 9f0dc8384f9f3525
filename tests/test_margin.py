# ==============================================================================
# test_margin.py -- read margin tests
# ==============================================================================

import math
from pathlib import Path

import pytest

from pistil.margin import figures, main, parse_levels, read_margin

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "read_levels_known.txt"


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def test_low_side_limits():
    assert read_margin(0.30, [0.55, 0.50], [0.05, 0.20]) == pytest.approx(0.10)


def test_high_side_limits():
    assert read_margin(0.30, [0.55, 0.35], [0.05, 0.10]) == pytest.approx(0.05)


def test_worst_low_in_either_order():
    assert read_margin(0.30, [0.60], [0.25, 0.10]) == pytest.approx(0.05)
    assert read_margin(0.30, [0.60], [0.10, 0.25]) == pytest.approx(0.05)


def test_worst_high_in_either_order():
    assert read_margin(0.30, [0.32, 0.50], [0.0]) == pytest.approx(0.02)
    assert read_margin(0.30, [0.50, 0.32], [0.0]) == pytest.approx(0.02)


def test_trip_below_worst_low_is_negative():
    assert read_margin(0.10, [0.60], [0.02, 0.15]) == pytest.approx(-0.05)


def test_trip_above_worst_high_is_negative():
    assert read_margin(0.50, [0.45, 0.60], [0.0]) == pytest.approx(-0.05)


@pytest.mark.parametrize(
    "trip, highs, lows",
    [
        (0.3, [], [0.1]),
        (0.3, [0.5], []),
        (math.nan, [0.5], [0.1]),
        (0.3, [0.5, math.nan], [0.1]),
        (0.3, [0.5], [math.inf]),
        (0.3, [0.5], ["low"]),
    ],
)
def test_bad_input_raises(trip, highs, lows):
    with pytest.raises(ValueError):
        read_margin(trip, highs, lows)


# ------------------------------------------------------------------------------
# Level file
# ------------------------------------------------------------------------------

def test_known_file_figures():
    values = figures(parse_levels(KNOWN.read_text()))
    assert values["worst_low_mv"] == pytest.approx(120.0)
    assert values["worst_high_mv"] == pytest.approx(500.0)
    assert values["margin_mv"] == pytest.approx(180.0)
    assert values["untrimmed_margin_mv"] == pytest.approx(130.0)


def test_level_order_does_not_matter():
    forward = "trip 0.3\nreset_trip 0.25\nhigh 0.55\nhigh 0.50\nlow 0.05\nlow 0.12\n"
    reverse = "low 0.12\nlow 0.05\nhigh 0.50\nhigh 0.55\nreset_trip 0.25\ntrip 0.3\n"
    assert figures(parse_levels(forward)) == figures(parse_levels(reverse))


def test_reset_trip_is_not_the_trip():
    swapped = KNOWN.read_text().replace("trip       0.300", "trip       0.350")
    values = figures(parse_levels(swapped))
    assert values["margin_mv"] == pytest.approx(150.0)
    assert values["untrimmed_margin_mv"] == pytest.approx(130.0)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "reset_trip 0.25\nhigh 0.5\nlow 0.1\n",
        "trip 0.3\nhigh 0.5\nlow 0.1\n",
        "trip 0.3\nreset_trip 0.25\nlow 0.1\n",
        "trip 0.3\nreset_trip 0.25\nhigh 0.5\n",
        "trip 0.3\ntrip 0.31\nreset_trip 0.25\nhigh 0.5\nlow 0.1\n",
        "trip 0.3\nreset_trip 0.25\nhigh 0.5\nlow failed\n",
        "trip 0.3\nreset_trip 0.25\nhigh 0.5\nlow nan\n",
        "trip 0.3\nreset_trip 0.25\nhigh 0.5\nlow 0.1 0.2\n",
        "trip 0.3\nreset_trip 0.25\nhigh 0.5\nlow 0.1\nmid 0.2\n",
        "trip = 0.3\nreset_trip 0.25\nhigh 0.5\nlow 0.1\n",
    ],
)
def test_garbled_file_raises(text):
    with pytest.raises(ValueError):
        parse_levels(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_figures(capsys):
    assert main([str(KNOWN)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "margin_mv = 180.000" in lines
    assert "untrimmed_margin_mv = 130.000" in lines
    assert "worst_low_mv = 120.000" in lines
    assert "worst_high_mv = 500.000" in lines


def test_main_reads_from_run_folder(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main([KNOWN.name]) == 0
    assert "margin_mv = 180.000" in capsys.readouterr().out.splitlines()


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "read_levels.txt")]) == 1
    assert "margin_mv" not in capsys.readouterr().out


def test_main_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "read_levels.txt"
    path.write_text("trip 0.3\nreset_trip 0.25\nhigh 0.5\n")
    assert main([str(path)]) == 1
    assert "margin_mv" not in capsys.readouterr().out


def test_main_needs_one_file():
    assert main([]) == 2
