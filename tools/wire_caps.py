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
    number = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[fF]?", text)
    return float(number[1]) * UNITS[number[2].lower()]


def kind(net):
    found = re.fullmatch(r"([A-Z]+)(\d+)", net)
    return found[1] if found and found[1] in LINES else None


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    if not path.exists():
        sys.exit(f"missing {path}: run signoff extract signoff/tile.toml tile16 first")

    # femtofarads on each line, to supplies and to other signals
    supply = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        first, second, value = words[1], words[2], farads(words[3]) * 1e15
        for net, other in ((first, second), (second, first)):
            if kind(net):
                (supply if other in SUPPLIES else coupling)[net] += value

    print(f"{'line':<5} {'lines':>5} {'fF/line':>8} {'fF/cell':>8} {'supply':>7} {'signal':>7} {'min':>7} {'max':>7}")
    for name in LINES:
        nets = sorted({net for net in (*supply, *coupling) if kind(net) == name})
        totals = [supply[net] + coupling[net] for net in nets]
        if not nets:
            print(f"{name:<5} none")
            continue
        mean = sum(totals) / len(totals)
        to_supply = sum(supply[net] for net in nets) / len(nets)
        print(f"{name:<5} {len(nets):>5} {mean:>8.2f} {mean / CELLS_PER_LINE:>8.3f} "
              f"{to_supply / CELLS_PER_LINE:>7.3f} {(mean - to_supply) / CELLS_PER_LINE:>7.3f} "
              f"{min(totals):>7.2f} {max(totals):>7.2f}")


if __name__ == "__main__":
    main()
