#!/usr/bin/env python3
# ==============================================================================
# plot_trim.py -- read buffer trip point and read margin against code
# ==============================================================================
"""Writes doc/plots/trim.png from the model bench's fitted parameters.

Each argument is CORNER=FOLDER, a run folder of the model bench (for example
build/signoff/pistil.sim.model/spec/model/tt after
`signoff sim signoff/pistil.toml model --corner tt`), which holds the
model_params.txt that the bench fits from its block runs at that corner.
The margin at a code is the smaller of the trip point minus the low level and
the high level minus the trip point, without mismatch.
"""

import pathlib
import sys

from plot_style import finish
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "plots" / "trim.png"
CODES = range(8)
MARGIN_LIMIT_MV = 50


def parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value'")
        values[fields[0]] = float(fields[1])
    return values


def main(argv):
    if not argv:
        sys.exit("usage: plot_trim.py CORNER=MODEL_RUN_FOLDER ...")
    figure, (trip_axes, margin_axes) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=110)
    for argument in argv:
        corner, _, folder = argument.partition("=")
        values = parameters(pathlib.Path(folder) / "model_params.txt")
        trips = [values[f"trip_mv_{code}"] for code in CODES]
        high, low = values["rbl_high_mv"], values["rbl_low_mv"]
        margins = [min(trip - low, high - trip) for trip in trips]
        line, = trip_axes.plot(CODES, trips, marker="o", label=corner)
        trip_axes.axhline(values["ref_mv"], color=line.get_color(), ls="--", lw=0.8)
        margin_axes.plot(CODES, margins, marker="o", color=line.get_color(), label=corner)
    trip_axes.set_xlabel("trim code")
    trip_axes.set_ylabel("buffer trip point (mV)")
    trip_axes.set_title("Trip point, reference dashed", fontsize=9)
    margin_axes.axhline(MARGIN_LIMIT_MV, color="black", lw=0.8)
    margin_axes.set_xlabel("trim code")
    margin_axes.set_ylabel("read margin (mV)")
    margin_axes.set_title("Read margin, model without mismatch", fontsize=9)
    finish(figure, [trip_axes, margin_axes], PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
