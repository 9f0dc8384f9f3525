# A reset taken in sleep could write into a retained word

## 1 Failure

Reset dropped PERB and ACTB together (review R36, found by reading the logic). In sleep the
captured READY and the other input flip-flops sit on an unpowered VDDP, and only ACTB high
holds the captured READY clear. A reset taken in sleep therefore brought VDDP up with the
array already on VDD and nothing holding the captured READY clear, so a captured READY and
WEN that came up high could fire a write wordline into a retained word before the first
clock edge.

## 2 Fix, made on a branch and not on the main line (section 5)

On that branch reset turns the periphery on and keeps the array on VRET (ACTB high, RETB low), with READY
and CAL low and TRIM at the reset code. The state after reset is PERIPHERY_ON, so the first edge
after release swaps the header pair exactly as a wake does, and the trim search follows. READY
rises after the sixth edge instead of the fifth, and every macro and slice sequence starts its
commands one cycle later. SLEEP held through the release still enters sleep in three edges,
with ACTB high throughout. The initial conditions of the macro and slice cells are now set at
VRET, the level that reset leaves them on.

The d_cosim wrapper now carries ACTB inverted in place of RETB, so that its all-zero output
vector is still the reset state, and the output bridges in `netlists/ctrl.sp` undo it.

## 3 Runs

The runs below are `signoff sim` on branch reset-from-sleep. Times are ngspice's total
elapsed time on a shared, loaded machine.

| Bench | Corner | Result | Time |
|---|---|---|---|
| logic | none | 0 failures in 22 cases, 0 unknown outputs | about 15 s wall |
| ctrl_gates | tt | 0 errors in 200 checks, 3.26 ns clock to output | 65 s |
| model | tt | access 20.0 ns, 6.0 % from its transistor reference, 0 read errors | 94 s in three runs |
| wake | tt | first read 1.616 us, 0 data errors, SAT set (pending) | 605 s |
| wake | ss_cold | first read 1.679 us, 0 data errors, SAT set (pending) | 584 s |
| sleep | ff_hot | 0.494 uA | 354 s |
| power | tt | 2.048 uW, 0 bit errors | 783 s |
| reset_from_sleep | tt | stopped with "timestep too small" at 19.643 us | 2,416 s |
| reset_from_sleep | ss_cold | stopped with "timestep too small" at 2.912 us | 317 s |

The new `reset_from_sleep` bench starts awake, sleeps from edge 7, holds RST_N low from edge 10
to edge 12 while asleep, and asks for a write of the complement into another row in every
cycle from edge 8 until READY is captured high. It then checks all 64 storage pairs of the
simulated column and reads every row. At tt, up to its stop, the array rail stayed at
0.350 V from the reset to the header swap, the blocked rows' write wordlines stayed below
0.2 mV, READY rose 28 ns after edge 18, all 64 cells held their words and the reads of rows 0
to 58 were right. The run then stopped with "timestep too small" (cause unrecorded) at
19.643 us, 18 ns after the falling edge of the read of row 59, the same kind of stop as the
read-phase stops of the slice benches (note on the slice time-step stops). Its last five reads
were therefore counted as errors and the row has no value, so it stays on the pending list.
No tolerance was changed.

At ss_cold the run stopped with "timestep too small" (cause unrecorded) at 2.912 us, with
RST_N low in sleep, 36 ns after the falling edge that follows edge 11, so it gives no value.

A copy in which reset puts the array on VDD and raises READY until the first edge after
release (not committed) ran to the end at tt and gave 6 errors: rows 0, 21 and 63 lost their
words and read wrong, so the bench fails when a retained word changes.

## 4 Operating point, and a bench that reads the rows aimed at

With this reset state the first check run of `.ci/run` found store_return's and wake's
operating point failing at sf_cold: dynamic and true gmin stepping and source stepping all
failed (261 s for the operating point alone). The operating point was already fragile
before the change: at tt, fs_hot and sf_cold it needed source stepping, with "singular
matrix" warnings at internal PSP nodes and flip-flop clock nodes. A 1 TOhm shunt from every
node to ground (`rshunt=1e12` in the configuration) mends it: the same operating point
converges in dynamic gmin stepping in 156 s, and store_return, wake and reset_from_sleep
start at sf_cold and tt (note on the bisection of the transient stops, fourth bisection).

Reading all 64 rows back made the bench 82 cycles long, 2,416 s at tt and four times the wake
bench at every corner, which the CI run cannot carry next to store_return. The bench now
checks the storage pairs of all 64 cells once READY is high, which shows any word that a
blocked write or the header swap changed, and reads back the eleven rows that the blocked
writes aimed at: 29 cycles, 7.5 us. A read of every row is left out for its cost, and the
pending list says so (`reset_reads_all`). At tt, with reltol 1e-4 and the shunt (`signoff sim`
on a loaded machine), the shorter bench ran through with 0 errors, all 64 cells holding and
the eleven reads right, in 1,073 s.

At the configuration's tolerance (reltol 5e-4 with the shunt) the shorter bench stopped with
"timestep too small" (cause unrecorded) at sf_cold at 0.664 us, in the start-up, at the
instant where the wake deck stops too, and at ss_cold at 3.418 us (verification run of
`.ci/run` on the commit "Configuration at gear, reltol 5e-4, KLU and a 1 TOhm shunt on every
node"). Two settings were then tried at every corner with `signoff sim` on a loaded machine:

| Setting | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| reltol 1e-4 | 0 errors, 1,177 s | stop at 2.153 us | 0 errors, 1,141 s | 0 errors, 1,268 s | 0 errors, 1,168 s |
| reltol 5e-4, step at most 1 ns | stop at 2.881 us | 0 errors, 762 s | stop at 4.001 us | not finished | not finished |

The bench sets reltol 1e-4 in its own deck, as wake, store_return and power do. Its row stays
on the pending list for the stop at ss_cold, which falls 28 ns after the falling edge that
follows edge 8, in the sleep entry before the reset; at every other corner all 64 cells held
their words and the eleven reads were right.

## 5 Status

Not on the main line. The logic change and the 82-cycle bench are in main's history as the
merge "Merge the reset from sleep: array kept on VRET through reset, header swap on the first
edge" and the commit that backed it out; the shunt, the shorter bench and the runs of section
4 were made on a branch that was not merged, because with the shunt and this reset state
store_return stopped at ff_hot, access at ss_cold and the control gate bench at ss_cold and tt
(note on the bisection of the transient stops, fourth bisection), and the reset-from-sleep
bench itself stopped at ss_cold at every setting tried but one, which stopped it at tt and
ff_hot. The hazard of review R36 therefore stays open (pending row `reset_in_sleep`).
