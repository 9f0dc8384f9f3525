# The compare flip-flop sat metastable as the periphery rail came up

## 1 Failure

In the first slice runs the replica's compare flip-flop powered up with both slave nodes
near 0.3 V while VDDP ramped, and the run stopped in the same time step.

## 2 Cause

With its data and clock inputs also powering up, nothing broke the symmetry of the
flip-flop's latches.

## 3 Fix

`outlatch` has gate capacitance from mb and sb to VDDP (two PMOS of 0.3 um x 0.3 um), so
both nodes are lifted as the rail ramps and the flip-flop wakes up holding 0.
