# Reset leaves the periphery and the array on VDD

## 1 Failure

With reset equal to sleep, every bench that needs the start-up calibration had to switch
the periphery rail on from near 0 V. ngspice stopped with "timestep too small" during that
switch in the slice at tt (at 1.28 to 1.29 us, just after PERB fell), and again when the
replica buffer's switched supply came up with CAL, at reltol of 1e-3 and 1e-4 alike once
the XSPICE time-step control was relaxed.

## 2 Cause

The first supply ramp of a block whose n-wells sit on the rail being switched forward
biases junctions across the whole block at once. Removing the replica buffer's switched
supply moved the failure by 110 ns but did not remove it.

## 3 Fix

Reset now leaves P_per and P_act on and P_ret off, and the trim search starts on the first
edge after RST_N rises, so READY comes after the fifth edge. SLEEP held through reset
enters sleep in three edges, as before. The replica buffer stays on VDDP; outside the
search its input is held at VDDP by the midpoint reset, so it draws no current. The wake
bench still switches the periphery rail on, from the level it has decayed to.

All benches run with `method=gear reltol=1e-4` and ngspice's own XSPICE time-step
tolerance. `reltol=1e-3` and `.option xtrtol=7` each stopped the power bench at tt with
"timestep too small" (at 3.6 us and 4.1 us).
