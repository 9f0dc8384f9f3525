# A reset taken in sleep could write into a retained word

## 1 Failure

Reset dropped PERB and ACTB together (review R36, found by reading the logic). In sleep the
captured READY and the other input flip-flops sit on an unpowered VDDP, and only ACTB high
holds the captured READY clear. A reset taken in sleep therefore brought VDDP up with the
array already on VDD and nothing holding the captured READY clear, so a captured READY and
WEN that came up high could fire a write wordline into a retained word before the first
clock edge.

## 2 Fix

Reset now turns the periphery on and keeps the array on VRET (ACTB high, RETB low), with READY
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
