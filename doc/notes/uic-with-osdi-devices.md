# Benches started with `uic` left the kit's transistors unresolved

## 1 Failure

To skip the operating point of the slice (about 70 s of gmin stepping), the benches
were started with `tran ... uic` and `.ic` on the rails, header and cell nodes. The
read-margin bench then showed every cell's high node at 0.2 V and the clock buffers'
outputs near 0.18 V after 50 ns at tt, and the slice benches stopped with
"timestep too small" when the periphery rail was switched on.

## 2 Cause

The same deck without `uic` settles to full rails in a few nanoseconds. With `uic`
the kit's PSP devices, which ngspice runs through OSDI, start with their charges at
zero, so `.ic` only sets a charge-sharing level (0.34 V instead of 0.6 V on a cell
node) and the circuit did not reach its proper state.

## 3 Fix

No bench uses `uic`. Every bench takes its operating point with `.ic` on each cell and
flip-flop, and the storage-pair check at measurement start stays in force.
