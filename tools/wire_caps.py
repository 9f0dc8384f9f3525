#!/usr/bin/env python3
# ==============================================================================
# wire_caps.py -- wiring capacitance of the tile's lines
# ==============================================================================
"""Prints the wiring capacitance of each word and bit line of the extracted tile.

Reads build/extracted/tile16.spice (signoff extract signoff/tile.toml tile16),
or the netlist given as the argument. A line's figure is the sum of every
capacitor with a terminal on it, coupling capacitors counted whole. Device
junction and gate capacitance is not in these capacitors: the device models
add it from the extracted sizes and diffusion areas.
"""

import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "tile16.spice"
LINES = ("RWL", "WWL", "RBL", "WBL", "WBLB", "VGC")
SUPPLIES = {"VSS", "VDDM", "VNW", "0"}
CELLS_PER_LINE = 16

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    number = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([afnpAFNP]?)[fF]?", text)
    if number is None:
        raise ValueError(f"capacitor value {text!r} is not a number")
    return float(number[1]) * UNITS[number[2].lower()]


def kind(net):
    found = re.fullmatch(r"([A-Z]+)(\d+)", net)
    return found[1] if found and found[1] in LINES else None


def line_capacitance(text):
    """Femtofarads on each line net, as (to supplies, to other signals)."""
    supply = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without two nets and a value: {line!r}")
        first, second, value = words[1], words[2], farads(words[3]) * 1e15
        for net, other in ((first, second), (second, first)):
            if kind(net):
                (supply if other in SUPPLIES else coupling)[net] += value
    return supply, coupling


def summary(supply, coupling):
    """(kind, lines, mean fF a line, fF a cell to supplies, to signals, least, most) for every kind."""
    rows = []
    for name in LINES:
        nets = sorted({net for net in (*supply, *coupling) if kind(net) == name})
        if not nets:
            raise ValueError(f"no {name} line has a capacitor")
        totals = [supply[net] + coupling[net] for net in nets]
        mean = sum(totals) / len(totals)
        to_supply = sum(supply[net] for net in nets) / len(nets)
        rows.append((name, len(nets), mean, to_supply / CELLS_PER_LINE,
                     (mean - to_supply) / CELLS_PER_LINE, min(totals), max(totals)))
    return rows


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    if not path.exists():
        sys.exit(f"missing {path}: run signoff extract signoff/tile.toml tile16 first")
    try:
        rows = summary(*line_capacitance(path.read_text()))
    except ValueError as error:
        sys.exit(f"{path}: {error}")

    print(f"{'line':<5} {'lines':>5} {'fF/line':>8} {'fF/cell':>8} {'supply':>7} {'signal':>7} {'min':>7} {'max':>7}")
    for name, lines, mean, to_supply, to_signal, least, most in rows:
        print(f"{name:<5} {lines:>5} {mean:>8.2f} {mean / CELLS_PER_LINE:>8.3f} "
              f"{to_supply:>7.3f} {to_signal:>7.3f} {least:>7.2f} {most:>7.2f}")


if __name__ == "__main__":
    main()
