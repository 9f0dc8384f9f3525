# A transient-op fallback flipped a cell in two read-margin samples

## 1 Failure

In the CI run, samples 3 and 5 of the read-margin bench at ss_cold read row 0, which holds
1, as 0 at the searched code, and the bench reported its margin as -1000 mV (a read
error). The same samples read every row correctly at the reset code.

## 2 Cause

The operating point of that transient failed gmin and source stepping, and ngspice fell
back to a transient operating point, which does not hold the `.ic` values: row 0's cell
came up at 0. The storage-pair check passed, because it measures only how far apart the
two nodes are, and the flipped cell was fully apart.

## 3 Status

Open. The storage-pair check will compare each cell's state with the state it was set to,
so that such a start fails the run instead of reporting a read error, and the read-margin
bench will start each transient from nodesets that let the operating point converge.
