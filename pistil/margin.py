# ==============================================================================
# margin.py -- read margin of a sense trip point
# ==============================================================================

import sys

import numpy as np

from pistil import in_run_folder

# read_levels.txt: one "key value" pair a line, in volts
SINGLE_KEYS = ("trip", "reset_trip")
LIST_KEYS = ("high", "low")


def _finite_levels(levels, name):
    array = np.asarray(levels, dtype=float).ravel()
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def read_margin(trip, highs, lows):
    """Smaller of the trip's distances to the worst low and the worst high, in volts."""
    trip = float(trip)
    if not np.isfinite(trip):
        raise ValueError("trip is not finite")
    highs = _finite_levels(highs, "highs")
    lows = _finite_levels(lows, "lows")
    return float(min(trip - lows.max(), highs.min() - trip))


# ------------------------------------------------------------------------------
# Level file
# ------------------------------------------------------------------------------

def parse_levels(text, name="levels"):
    """Trip points and bitline levels from the text of a level file."""
    found = {key: [] for key in SINGLE_KEYS + LIST_KEYS}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{name}:{number}: expected 'key value', found: {line.strip()}")
        key, word = fields
        if key not in found:
            raise ValueError(f"{name}:{number}: unknown key {key}")
        try:
            value = float(word)
        except ValueError as error:
            raise ValueError(f"{name}:{number}: not a number: {word}") from error
        if not np.isfinite(value):
            raise ValueError(f"{name}:{number}: {key} is not finite")
        found[key].append(value)

    for key in SINGLE_KEYS:
        if len(found[key]) != 1:
            raise ValueError(f"{name}: {len(found[key])} lines of {key}, exactly 1 needed")
    for key in LIST_KEYS:
        if not found[key]:
            raise ValueError(f"{name}: no line of {key}")
    return {
        "trip": found["trip"][0],
        "reset_trip": found["reset_trip"][0],
        "highs": found["high"],
        "lows": found["low"],
    }


def figures(levels):
    """Worst levels and both margins, in millivolts."""
    highs = levels["highs"]
    lows = levels["lows"]
    return {
        "worst_low_mv": 1e3 * max(lows),
        "worst_high_mv": 1e3 * min(highs),
        "margin_mv": 1e3 * read_margin(levels["trip"], highs, lows),
        "untrimmed_margin_mv": 1e3 * read_margin(levels["reset_trip"], highs, lows),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pistil.margin LEVEL_FILE", file=sys.stderr)
        return 2

    path = in_run_folder(argv[0])
    try:
        with open(path, encoding="ascii") as handle:
            levels = parse_levels(handle.read(), path)
        values = figures(levels)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"pistil.margin: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
