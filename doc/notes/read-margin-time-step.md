# Read-margin runs stop with "timestep too small" at reltol 5e-4

## 1 Failure

In the CI run on the commit "Tolerance note: the two decks that run at 1e-4", 21 of the 150
read-margin runs stopped with "timestep too small" and gave no value: 5 at tt, 7 at ss_cold,
1 at ff_hot, 7 at sf_cold and 1 at fs_hot. ngspice named the storage node of the cell in row
0 (`xcol.xr0.q`) each time, and the stops fell between 157 ns and 900 ns, in the search and
read transients.

## 2 Cause

Not found. The same deck gave a value in all 30 samples at ss_cold while the configuration
ran at reltol 1e-4, and in 29 of 30 at ff_hot at reltol 1e-3, so the stop moves with the
tolerance like the stops of the whole-circuit and slice benches (note on tolerance and
solver). The node named is a cell that holds 1 and is read while its read port's middle node
is pulled below ground when RWL0 falls (note on the read-margin operating point).

## 3 Fix

The read-margin deck now sets reltol 1e-4 for itself, as the store-and-return and power
decks do. With 30 samples at each corner (`signoff sim` on the commit "Read margin at reltol
1e-4") 149 of the 150 runs give a value; sf_cold sample 12 still stops, at 523 ns on the same
node, so the cause stays open and the row stays in the pending list.
