#!/usr/bin/env python3
# ==============================================================================
# plot_butterfly.py -- hold butterfly curves of the bit cell at VRET
# ==============================================================================
"""Writes doc/plots/butterfly.png from the retain bench's butterfly files.

Each argument is LABEL=FOLDER, a run folder of the retain bench (for example
build/signoff/pistil.sim.retain/spec/retain/ss_cold after
`signoff sim signoff/pistil.toml retain --corner ss_cold --samples 0`).
The hold margin in each label comes from pistil.snm on the same files.
"""

import pathlib
import sys

from plot_style import finish
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pistil.snm import hold_snm, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "plots" / "butterfly.png"


def main(argv):
    if not argv:
        sys.exit("usage: plot_butterfly.py LABEL=RUN_FOLDER ...")
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    for argument in argv:
        label, _, folder = argument.partition("=")
        folder = pathlib.Path(folder)
        vtc_a = read_wrdata(folder / "butterfly_a.txt")
        vtc_b = read_wrdata(folder / "butterfly_b.txt")
        snm, _, _ = hold_snm(vtc_a, vtc_b)
        line, = axes.plot(vtc_a[0], vtc_a[1], label=f"{label}, SNM {snm * 1e3:.0f} mV")
        axes.plot(vtc_b[1], vtc_b[0], color=line.get_color())
    axes.set_xlabel("V(QB) (V)")
    axes.set_ylabel("V(Q) (V)")
    axes.set_title("Hold butterfly at VRET = 0.35 V")
    axes.set_aspect("equal")
    finish(figure, [axes], PNG, legend={"loc": "upper right"})


if __name__ == "__main__":
    main(sys.argv[1:])
