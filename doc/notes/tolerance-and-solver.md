# Tolerance and solver of the transistor benches

## 1 Failure

The store-and-return run at tt with `method=gear reltol=1e-4` needed about 37 s a cycle,
so its 70 cycles did not finish within the bench's 45-minute limit. Matrix load (device
evaluation) took nine tenths of the time, about 21 ms an iteration for the macro's 12,116
equations, and every timepoint needed about four iterations.

## 2 Cause

The number of timepoints, not the solver, sets the cost. At reltol 1e-4 the store-and-return
deck cut at 3 us took 3,403 accepted and 1,381 rejected timepoints in 12 cycles. ngspice
lowers the truncation-error tolerance `trtol` from 7 to 1 whenever XSPICE devices are in the
deck (the co-simulated control logic), which tightens the step further.

## 3 Fix

Every bench runs with `method=gear reltol=5e-4` and KLU. Two settings were measured first.
The figures of the benches do not move between reltol 1e-4 and 1e-3 at one corner, as the
runs below show (same netlists for each pair).

| Bench | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| store_return at tt, cut at 3 us: accepted and rejected timepoints, transient time | 3,403 and 1,381, 439 s | 1,561 and 452, 189 s |
| store_return at tt, 70 cycles: bit errors | no figure, stopped at the 45-minute limit | 0 of 62 checks, 1,298 s transient |
| access at tt: `tacc_ns` | 22.614 ns | 22.615 ns |
| access at tt: stage times from the falling edge (RWL, RBL at half supply, buffer, strobe, Q, DOUT) | 8.11, 14.86, 17.26, 19.53, 21.39, 22.24 ns | 8.08, 14.85, 17.21, 19.53, 21.50, 22.38 ns |
| access at tt: transient time | 400 s | 182 s |
| power at tt: `active_uw`, transient time | 2.0477 uW, 325 s | 2.0337 uW, 139 s |
| sleep at ff_hot: `leakage_ua`, transient time | 0.4938777 uA, 239 s | 0.4938775 uA, 170 s |

At reltol 1e-3, however, several runs stopped with "timestep too small" and no named node:
store_return at ss_cold at 2.027 us, sleep at ss_cold at 2.527 us, power at sf_cold at
3.275 us and at tt and fs_hot near 1.28 us (note on the slice time-step stops). Most of these
stops fall within 30 ns after a rising clock edge, while flip-flops and the control outputs
switch. A maximum step of 2 ns at reltol 1e-3 did not remove them (power at sf_cold then
stopped at 1.637 us, sleep at ss_cold at 2.527 us again). At reltol 5e-4 the same four
slice decks ran to the end (power at sf_cold 1.678 uW, at fs_hot 2.215 uW, at tt and 0.5 V
1.392 uW, each with 0 bit errors, and sleep at ss_cold), at about 10 % more time than at
1e-3, so 5e-4 is the setting of the configuration. Its figures are those of the CI run in
the README.

Three decks still stop at 5e-4 and run at 1e-4, which each sets for itself with `.options`:
store_return, power and read_margin (note on the read-margin time-step stops).
The store-and-return run at 5e-4 went through at tt (0 errors in 62 checks, 1,852 s) but
stopped at ff_hot at 275 ns, at sf_cold at 1.509 us and at ss_cold at 4.777 us. The power
run at tt stopped at 3.143 us, where the same deck had run through at 1e-3 and at 1e-4
(2.048 uW). The stops move with the tolerance and the corner and name no node, so they are
taken as a weakness of the time-step control on these circuits, not of one block, and the
cause stays open.

KLU cut the matrix factoring to under a tenth of the load time. Restoring the XSPICE
tolerance with `.option xtrtol=7` cut the cut-down store-and-return run to 101 timepoints
but stopped it with "timestep too small" at 383 ns, in the first search cycle, so it is not
used.

The operating point of the macro is reached by dynamic gmin stepping (about 600
iterations, 45 s at tt), and that of the slice by source stepping (about 2,000
iterations, 60 s), because Newton's first iteration from zero meets a singular matrix at an
internal node of an off PSP device. The transient operating point is switched off in every
deck (`optran` with a zero step), so an operating point that fails stops the run instead
of starting it from a guessed state.

One tolerance of 1e-4 for every deck, with the decks' own lines taken out, was tried on the
main line's circuit (fifth attempt in the note on the bisection of the transient stops): the
wake deck then stopped at ss_cold at 1.40293 us and its operating point failed at sf_cold
after gmin and source stepping, where at 5e-4 both run through, so the split between the
configuration's 5e-4 and the four decks' 1e-4 stays.
