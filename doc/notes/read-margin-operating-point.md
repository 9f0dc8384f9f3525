# The read-margin bench started in an evaluate half and lost its operating point at ss_cold

## 1 Failure

With the bench as it stood after the CI run, 3 of the first 4 mismatch samples at ss_cold
gave no value. In most of their transients dynamic gmin stepping, true gmin stepping and
source stepping failed in turn (ngspice named `n.xcol.xr1.xpd_q.nsg13_lv_nmos#GP` and
`n.xrep.xmg_p2.nsg13_lv_pmos#NOI` as singular), and ngspice fell back to a transient
operating point. That does not hold the `.ic` values, so cells started flipped: the
value check of the storage pairs stopped sample 1 on row 1, sample 2 on rows 0 and 3 and
sample 3 on rows 0 and 1.

## 2 Cause

The clock source started low, so every operating point was solved in the middle of an
evaluate half. The precharge was off, RBL was held only by leakage, and in the search
transients (CAL high) the replica's midpoint reference floated between its two MIM
capacitors with its reset off. At 0 C and the ss corner these nodes carry currents of a
few femtoamperes, which gmin stepping cannot resolve.

## 3 Fix

The clock source starts high, with the same edges from 2 ns on, so the operating point is
solved with RBL precharged and the reference reset. Row 0 is read in cycle 0, so the
transient shortens from 1250 ns to 1000 ns. Every storage pair is set by `.ic` as before.
The transient operating point is switched off (`optran` with a zero step), so an operating
point that fails stops the run with an error instead of starting it from a guessed state.
The same four samples then solved every operating point by dynamic gmin stepping.

The middle node of a read port whose cell holds 1 sits between two off devices. Setting it
to 0 V by `.ic` was tried and left out again: in sample 23 at ss_cold that node was pulled
to -0.10 V when RWL0 fell, and the read of row 3 stopped with "timestep too small" at
932 ns. Solved from its own leakage (22 mV in that sample) the node gives a run that
completes, as it also does with trap integration or a reltol of 1e-3.
