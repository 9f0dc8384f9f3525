#!/usr/bin/env python3
# ==============================================================================
# plot_access.py -- read access against supply
# ==============================================================================
"""Writes doc/plots/access.png from model bench runs at several supplies.

Each argument is CORNER:VDD=FOLDER, a run folder of the model bench (for
example the folders that `signoff sim signoff/pistil.toml model --corner
ss_cold --at vdd=0.55,0.60,0.65` leaves). Each folder's command.log holds the
model's access (access_ns) and that of the bench's transistor run
(access_transistor_ns).
"""

import collections
import pathlib
import re
import sys

from plot_style import finish
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "plots" / "access.png"
ACCESS_LIMIT_NS = 120


def figure_of(text, name, path):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one line '{name} = ...', found {len(found)}")
    return float(found[0])


def main(argv):
    if not argv:
        sys.exit("usage: plot_access.py CORNER:VDD=MODEL_RUN_FOLDER ...")
    curves = collections.defaultdict(list)
    for argument in argv:
        label, _, folder = argument.partition("=")
        corner, _, vdd = label.partition(":")
        log = pathlib.Path(folder) / "command.log"
        text = log.read_text()
        curves[corner].append((float(vdd), figure_of(text, "access_ns", log),
                               figure_of(text, "access_transistor_ns", log)))
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=110)
    for corner, points in curves.items():
        points.sort()
        supplies = [point[0] for point in points]
        line, = axes.plot(supplies, [point[2] for point in points], marker="o", label=f"{corner}, transistors")
        axes.plot(supplies, [point[1] for point in points], marker="x", ls="--", color=line.get_color(),
                  label=f"{corner}, model")
    axes.axhline(ACCESS_LIMIT_NS, color="black", lw=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read access, column parts at one row", fontsize=9)
    finish(figure, [axes], PNG)


if __name__ == "__main__":
    main(sys.argv[1:])
