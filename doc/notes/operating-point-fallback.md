# A transient-op fallback flipped cells in read-margin samples

## 1 Failure

In the CI run, 7 of the 30 samples of the read-margin bench at ss_cold (3, 5, 12, 13, 23,
26 and 29) read a cell wrong at the searched code, and the bench reported their margin as
-1000 mV (a read error). Sample 3 reads row 0, which holds 1, as 0, and reads every row
correctly at the reset code. Two more samples at ss_cold (4 and 22) and one at sf_cold
(12) stopped with "timestep too small, trouble with node vdd".

## 2 Cause

The operating point of that transient failed gmin and source stepping, and ngspice fell
back to a transient operating point, which does not hold the `.ic` values: row 0's cell
came up at 0 (in 25 of the 150 sample runs at least one of the five transients fell back in this way, 45 transients in all). The storage-pair check passed, because it measures only how far apart the
two nodes are, and the flipped cell was fully apart.

## 3 Fix

The storage-pair check now compares each cell with the value it was set to, so such a
start fails the run. The read-margin bench starts each transient with the clock high, so
its operating point is solved with the bitline precharged and the reference reset, and it
switches the transient operating point off, so an operating point that fails stops the
run (note on the read-margin operating point).
