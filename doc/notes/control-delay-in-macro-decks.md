# The macro decks stop when the co-simulated control delay moves

## 1 Failure

The control block's clock-to-output at ss_cold is 18.4 ns for the synthesized netlist and
38.7 ns for the routed one (note on the control clock-to-output). Moving the co-simulated
delay in the macro decks from 22 ns to either figure made the wake and access decks stop with
"timestep too small" at corners where they had run through at 22 ns. Each row below is one
`signoff sim signoff/pistil.toml BENCH --corner C` on a copy of the project that differed
only as the first column says.

| Delay and deck change | Bench | Corner | Result |
|---|---|---|---|
| 39 ns | wake | ss_cold | stop at 1.5233 us (reltol 5e-4) |
| 39 ns, reltol 1e-4 in the wake deck | wake | ss_cold | stop at 1.40292 us |
| 39 ns, 1 ns maximum step | wake | ss_cold | ran through: first read 1.661 us, 0 wake errors, SAT set; 7,191 timepoints, 311 s |
| 39 ns, 1 ns maximum step | wake | tt, sf_cold | stop at 1.38135 us and 1.38628 us |
| 39 ns, 1 ns maximum step | wake | ff_hot, fs_hot | ran through |
| 39 ns | access | ss_cold | stop at 2.48206 us |
| 39 ns, 1 ns maximum step | access | ss_cold | ran through: 115.7 ns, 0 bit errors; 4,103 timepoints, 403 s |
| 39 ns | sleep | ff_hot | ran through: 0.494 uA |
| 39 ns | power | tt | ran through: 2.048 uW |
| 19 ns | wake | ss_cold, ff_hot, fs_hot | ran through (first read 1.682 us at ss_cold) |
| 19 ns | wake | tt, sf_cold | stop at 3.39337 us and 3.41385 us |
| 19 ns | access | ss_cold | stop at 1.83454 us |
| 19 ns | power | tt | ran through: 2.048 uW |
| 27 ns | wake | tt, ss_cold, sf_cold | stop at 3.39337 us, 1.5233 us and 1.1637 us |
| 27 ns | wake | ff_hot, fs_hot | ran through |
| 27 ns | access | ss_cold | stop at 2.83961 us |
| 27 ns | sleep, power | ff_hot, tt | ran through: 0.494 uA, 2.048 uW |

Where a deck ran through, every data check passed, so the macro works with the routed
block's delay wherever it was simulated.

## 2 Cause

Not found. A copy of the stopped wake deck at tt (39 ns, 1 ns step) saving every node shows
the step falling from 0.39 ns to 1e-21 s 6 ns after the falling clock edge at 1.375 us, while
the masters of seven input latches flip at once (ADDR and DIN bits, and the captured READY),
their internal nodes moving by 0.5 V within about 1 ns. The clock pin is clean, the compare
and READY are still, and ngspice names no node ("cause unrecorded"). The stops move in time
with the delay: they are not tied to one event of the control sequence but to where the
control outputs fall against the other edges of the deck.

## 3 Status

The co-simulated delay stays at 22 ns, the value with which every macro deck ran through at
every corner in CI. It bounds the synthesized netlist's 18.4 ns, and the control gate bench's
delay row holds that netlist within it. The routed block, since brought down to 26.2 ns
(note on the control clock-to-output), is not carried by the macro decks; its delay row
stays on the open list with these attempts (39 ns, 39 ns at reltol 1e-4, 39 ns with a 1 ns
step, 27 ns). The wake deck stopped at 3.39337 us at tt with both 19 ns and 27 ns, and at
1.5233 us at ss_cold with both 27 ns and 39 ns, so the stops sit at fixed instants of the
sequence that the control delay only uncovers or hides. The next step is to find the stiff node of the input
latches' simultaneous flip.

## 4 Later attempts, with a shunt on every node

Runs of 2026-12-23 with `rshunt=1e12` (note on the bisection of the transient stops, fourth
bisection), ngspice on the decks that `signoff sim` wrote:

| Control block in the deck | Tolerance | Deck, corner | Result |
|---|---|---|---|
| routed netlist on transistors | reltol 5e-4 | wake, tt | stop at 3.892 us, node "vdd" |
| routed netlist on transistors | reltol 1e-4 | wake, tt | stop at 4.643 us, node "vdd" |
| routed netlist on transistors | reltol 5e-4 | store_return, ff_hot | stop at 1.634 us, node "vdd" |
| d_cosim, 33 ns (the routed block's 32.7 ns at ss_cold) | reltol 5e-4 | wake, all five corners | stop at 1.653 us at ss_cold ("cause unrecorded"); the other four ran through with 0 data errors |

Neither the routed block on transistors nor the co-simulated logic with its slowest delay
runs through every deck, so the macro decks keep 22 ns and the delay row stays open.

With the 22 ns delay and reltol 1e-4 in every deck (fifth attempt in the note on the bisection
of the transient stops), the wake deck at ss_cold stopped at 1.40293 us, the instant at which
it had stopped with 39 ns and reltol 1e-4 in the wake deck (1.40292 us, table in section 1):
that stop belongs to the circuit's sequence, whichever delay the co-simulated logic carries.
