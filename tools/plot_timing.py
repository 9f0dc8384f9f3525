#!/usr/bin/env python3
# ==============================================================================
# plot_timing.py -- read and write cycle timing diagram
# ==============================================================================
"""Writes doc/plots/timing.png, the datasheet's timing diagram.

The edges are drawn to scale from the figures given as arguments (ns), which
the datasheet takes from its own tables: setup, hold and read access.
"""

import argparse
import pathlib

import plot_style  # noqa: F401  (selects the file backend)
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "plots" / "timing.png"
PERIOD_NS = 250.0
HIGH = 0.8


def clock(axes, level, cycles):
    times, values = [], []
    for cycle in range(cycles):
        start = cycle * PERIOD_NS
        times += [start, start, start + PERIOD_NS / 2, start + PERIOD_NS / 2]
        values += [0, HIGH, HIGH, 0]
    times.append(cycles * PERIOD_NS)
    values.append(0)
    axes.plot(times, [level + value for value in values], color="black")


def bus(axes, level, changes, labels, end):
    """A bus that is stable between `changes`, drawn as a band with crossings."""
    edges = [0.0] + list(changes) + [end]
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        axes.plot([start + 3, stop - 3], [level + HIGH, level + HIGH], color="black")
        axes.plot([start + 3, stop - 3], [level, level], color="black")
        if index:
            axes.plot([start - 3, start + 3], [level, level + HIGH], color="black")
            axes.plot([start - 3, start + 3], [level + HIGH, level], color="black")
        if index < len(labels) and labels[index]:
            axes.text((start + stop) / 2, level + HIGH / 2, labels[index], ha="center", va="center", fontsize=7)


def span(axes, level, start, stop, text):
    axes.annotate("", xy=(stop, level), xytext=(start, level), arrowprops={"arrowstyle": "<->", "lw": 0.8})
    axes.text((start + stop) / 2, level + 0.03, text, ha="center", va="bottom", fontsize=7)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", type=float, required=True, help="input setup before the rising edge, ns")
    parser.add_argument("--hold", type=float, required=True, help="input hold after the rising edge, ns")
    parser.add_argument("--access", type=float, required=True, help="read access from the falling edge, ns")
    options = parser.parse_args()

    cycles = 3
    end = cycles * PERIOD_NS
    figure, axes = plt.subplots(figsize=(7.5, 3.4), dpi=110)

    # signals, top to bottom
    clock(axes, 4.0, cycles)
    first, second = PERIOD_NS, 2 * PERIOD_NS
    # Inputs change right after each rising edge and are captured on the next.
    bus(axes, 2.8, [options.hold, first + options.hold, second + options.hold],
        ["", "read A", "write B", "next"], end)
    access_end = first + PERIOD_NS / 2 + options.access
    bus(axes, 1.6, [access_end], ["previous word", "word at A"], end)
    axes.plot([0, end], [0.4 + HIGH, 0.4 + HIGH], color="black")
    for name, level in (("CLK", 4.0), ("ADDR, WEN, DIN", 2.8), ("DOUT", 1.6), ("READY", 0.4)):
        axes.text(-12, level + HIGH / 2, name, ha="right", va="center", fontsize=8)

    # timing arcs
    span(axes, 3.7, first - options.setup, first, f"setup {options.setup:g}")
    axes.annotate(f"hold {options.hold:g}", xy=(first + options.hold, 3.78), xytext=(first + 30, 3.78),
                  fontsize=7, va="center", arrowprops={"arrowstyle": "->", "lw": 0.8})
    span(axes, 2.55, first + PERIOD_NS / 2, access_end, f"access {options.access:g} at most")
    for edge in (first, first + PERIOD_NS / 2, second):
        axes.axvline(edge, color="grey", lw=0.5, ls=":")

    axes.set_xlim(-120, end + 10)
    axes.set_ylim(0, 5.2)
    axes.set_yticks([])
    axes.set_xlabel("time (ns), 4 MHz")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
