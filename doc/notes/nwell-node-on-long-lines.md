# The array n-well floats in the slice and macro runs

## 1 Failure

In the wake bench at tt the expanded netlist (`listing e`) connects the bulk of every cell
PMOS (pull-ups and read keeper) and of every row-load keeper to a node named
`xmac.{vdd}` instead of `vdd`. The node has 255 connections, all of them PMOS bulks, and
nothing drives it. The operating point leaves it at 0.592 V through junction leakage and
gmin, so the n-well sits near VDD at first and is then free to drift. The node is not
what sends the operating point into gmin stepping: with the n-well joined to `vdd` the
operating point of the same deck still needs dynamic gmin stepping (1,121 iterations
against 1,207).

## 2 Cause

ngspice 45 rewrites a node token that equals the name of a `.param` into a brace
expression when the instance line holds more than about 100 tokens. In the slice the
instance lines of `Xcol` (137 tokens) and `Xrows` (133 tokens) pass the macro's `VDD` to the
n-well port, and signoff defines `.param vdd`, so `VDD` becomes the literal node `{vdd}`.
The macro's `Xarr` line (197 tokens) has the same fault. The row decoder lines (142 tokens)
carry no parameter name and are correct.

A bench of one resistor to the n-well port shows the limit. With 95 ports before `VDD` the
node is `vdd`, and with 99 or more it is `xt.{vdd}`.

## 3 Fix

The generated levels (array, column, row loads and the tile) take their rails as their
first three ports, so `VDD` stands near the start of every long instance line, and the
generator stops with an error if a node named `vdd` or `vret` stands beyond the 90th
token of an instance line. Every whole-circuit figure taken before this fix had the
n-well floating; the figures in the README come from runs after it.
