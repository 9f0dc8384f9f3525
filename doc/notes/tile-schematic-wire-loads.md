# The tile's schematic kept its estimated wire loads

## 1 Failure

LVS of the drawn tile failed before comparing anything: the schematic holds ideal
elements (Cwwl0, Crwl0 and 94 more).

## 2 Cause

`cells/tile16.sp` is written by the netlist generator with 96 capacitors that estimate
the wiring of the word and bit lines until the tile is drawn. A drawn block is compared
device for device, so an ideal capacitor in its schematic can never match.

## 3 Fix

The generator must write the tile without its estimated wiring, now that the extracted
netlist carries the real capacitance. With those lines taken out of a copy of the
project, the tile matches: 2,560 devices and 99 ports.
