# Bisection of the "timestep too small" stops

## 1 Failure

The long macro and slice transients stop with "timestep too small" at a step of 2.5e-20 s.
Two reproducers were cut on the commit "gen_ctrl_gates: one Yosys runner for synthesis and the
routed netlist, one write path in main" and are kept as make targets outside CI, each with
the maximum step given explicitly.

| Target | Deck and change | Stop |
|---|---|---|
| `make repro-store-return` | store_return at ff_hot, configuration tolerance (gear, reltol 5e-4, KLU), `tran 20n 320n 0 20n` | 275.162 ns, "cause unrecorded", in 3 min 53 s |
| `make repro-wake-routed` | wake at tt with the routed control block on transistors in place of d_cosim, `tran 20n 660n 0 20n` | 641.884 ns, trouble with node "vdd", 1,222 iterations at the last timepoint |

The store_return stop falls on the instant at which the co-simulated CAL output begins its
5 ns ramp (the clock edge crossing at about 253.16 ns plus the 22 ns output delay). The wake
stop falls 15 ns after a falling clock edge, while the replica's detector switches (RBL passes
0.15 V) and while internal stack nodes of several of the routed block's flip-flops
(sg13g2_dfrbpq_1, nodes between two off devices) drift at mid-rail, one of them 0.11 V above
VDD. The step falls by a factor of eight for every failed Newton solve, and each failed solve
used 100 iterations whatever `itl4` says, so the last timepoint took twelve solves.

## 2 Bisections

Each row is one run of the reproducer with the single change in the first column, by ngspice
on the deck that `signoff sim` wrote (same models, corner and cells).

| Bisection | Change | store_return at ff_hot | wake, routed block, tt |
|---|---|---|---|
| 1 settings | none | stop at 275.162 ns | stop at 641.884 ns |
| 1 settings | SPARSE in place of KLU | stop at 275.162 ns | |
| 1 settings | `method=trap` | runs to 320 ns, 140 accepted and 33 rejected timepoints | stop at 0.8836 us (full deck) |
| 1 settings | `method=gear maxord=1` | runs to 320 ns, 422 and 257 | runs to 660 ns, 876 and 552 |
| 2 circuit | control block on its own ideal supply | | runs to 660 ns, 334 and 101 |
| 2 circuit | VDD source resistance 1 mOhm in place of 1 Ohm | | runs to 660 ns, 334 and 101 |
| 2 circuit | 1 nF on VDD | runs to 320 ns, 177 and 56 | runs to 660 ns, 334 and 101 |
| 2 circuit | 10 pF on VDD | | stop at 641.873 ns |
| 2 circuit | 1 pF on VDD | | runs to 660 ns, 334 and 101 |
| 3 whole decks | `method=trap` everywhere, no deck tolerance | | power at sf_cold stops at 2.660 us, wake at sf_cold at 1.136 us |
| 3 whole decks | `method=gear maxord=1` everywhere | | power and wake at sf_cold pass neither their 15 nor their 20 minute limit |

### Fourth bisection: a shunt on every node, the output ramps of the co-simulated logic

Each row is one ngspice run of a reproducer's deck, or of the whole deck where it says so, with
the single change in the first column (runs of 2026-12-23 in scratch copies of the decks that
`make repro-store-return` and `make repro-wake-routed` wrote).

| Change | store_return at ff_hot, to 320 ns | wake, routed block, tt |
|---|---|---|
| `rshunt=1e12` (1 TOhm from every node to ground) | stop at 275.162 ns, cause unrecorded | runs to 660 ns |
| `gmin=1e-15` | stop at 275.162 ns | |
| output ramps of the co-simulated logic 2 ns in place of 5 ns | runs to 320 ns | |
| co-simulated delay 22.3 ns in place of 22 ns | runs to 320 ns | |
| `rshunt=1e12`, whole wake deck to 5.25 us | | stop at 3.892 us, node "vdd" |
| `rshunt=1e12`, whole store_return with the routed block on transistors | stop at 1.634 us, node "vdd" | |
| `rshunt=1e12` and reltol 1e-4, whole wake deck to 5.25 us | | stop at 4.643 us, node "vdd" (655 s) |
| `set xtrtol=7` (ngspice's own trtol of 7 in place of the 1 it forces with XSPICE devices) | runs to 320 ns in 101 accepted and 18 rejected timepoints | |
| `set xtrtol=7` with the shunt, whole wake deck with the co-simulated logic | | stop at 1.142 us at tt and at 0.669 us at ss_cold, cause unrecorded |

A shunt does not remove the store_return stop, and moving the instant at which the
co-simulated CAL output starts its ramp by 0.3 ns, or shortening the ramp, does. The stop is tied
to that instant, not to a node that no device holds. With the routed block on transistors the
stops at node "vdd" come back later in the whole decks, so the shunt does not carry the routed
block through either.

The operating point is a separate finding of the same runs. On the commit "Reproducer targets:
one unpack step for both",
store_return's operating point at tt, fs_hot and sf_cold needed source stepping after dynamic
and true gmin stepping failed, with "singular matrix" warnings at the internal gate and noise
nodes of PSP devices (`#GP`, `#NOI`) and at the flip-flops' local clock nodes. With the reset
state of review R36 (array on VRET, periphery on), source stepping failed too at sf_cold, in
261 s, so store_return and wake could not start there. With `rshunt=1e12` the same operating
point converges in dynamic gmin stepping (156 s), and store_return, wake and reset_from_sleep
start at sf_cold and tt in dynamic gmin stepping.

Two whole-deck runs measured what one tolerance of 1e-4 for every deck would cost, with the
shunt and the reset state of review R36 (`signoff sim` on a loaded machine, eleven ngspice
runs on eight cores): wake at sf_cold ran through in 833 s (6,682 accepted and 2,942 rejected
timepoints, 769 s of it in device load) against 312 to 363 s at reltol 5e-4 in the CI run
before, and reset_from_sleep at tt ran through in 1,073 s. The co-simulated control delay of
33 ns, which would carry the routed block's slowest clock-to-output, stopped the wake deck at
ss_cold at 1.653 us ("cause unrecorded") at reltol 5e-4 with the shunt; the other four
corners ran through.

A whole run of `.ci/run` was then made on a branch with the shunt in the configuration
(gear, reltol 5e-4, KLU, `rshunt=1e12`), the reset state of review R36 and the routed control
block in the sleep bench (the commit "Configuration at gear, reltol 5e-4, KLU and a 1 TOhm
shunt on every node", branch integrate, stopped after the macro's benches). With the shunt and
the reset state, which also changes the control netlists and shifts every sequence by a cycle,
the stops moved into decks that had run through before:

| Deck | Corner | Before (CI run) | With the shunt and the reset state |
|---|---|---|---|
| store_return, reltol 1e-4 in the deck | ff_hot | 0 errors | stop at 17.750 us, at the rising clock edge before the last read; the last read's 16 bits counted as errors |
| access | ss_cold | 115.4 ns, 0 errors | stop at 1.775 us |
| ctrl_gates | ss_cold, tt | 0 errors | stop at 3.514 us and 4.508 us |
| wake | sf_cold, ss_cold | 0 errors | stop at 0.664 us and 1.670 us |
| bitline_128 (stretch) | ss_cold | stop at 0.461 us | stop at 0.904 us |

With reltol 1e-4 in the wake deck all five corners ran through (804 to 904 s a run, loaded
machine), and the reset-from-sleep bench, shortened to 29 cycles, ran through at reltol 1e-4
at tt, ff_hot, fs_hot and sf_cold and stopped at ss_cold at 2.153 us. A step of at most 1 ns at
reltol 5e-4 carried it through at ss_cold but stopped it at tt (2.881 us) and ff_hot
(4.001 us).

### Fifth attempt: one tolerance of 1e-4 for every deck

The issue on the stops asks that, where three bisections do not find the cause, every deck
run at the one setting that carries all of them through. The configuration was set to gear,
reltol 1e-4 and KLU, the four decks' own `.options reltol=1e-4` lines were taken out (branch
tol, not merged), and the decks that had run at 5e-4 were run by `signoff sim` on the main
line's circuit (no shunt, the reset state of the CI run) while the CI run of the commit
"Pending reasons of the transient stops and the reset in sleep after the fourth bisection"
loaded the machine:

| Deck | Corner | Result at reltol 1e-4 | At 5e-4 in the CI run |
|---|---|---|---|
| wake | ss_cold | stop at 1.40293 us, "cause unrecorded", 1,212 iterations at the last timepoint (188 s) | 1.679 us, 0 errors, 267 s |
| wake | sf_cold | operating point failed: dynamic gmin, true gmin and source stepping each failed (4,042 iterations, 153 s) | 1.637 us, 0 errors, 316 s |
| access | ss_cold | 115.425 ns, 0 data errors, 656 s, 3,878 and 1,760 timepoints | 115.374 ns, 413 s |
| ctrl_routed | ss_cold | 0 errors, 32.27 ns, 141 s | 0 errors, 32.74 ns, 75 s |
| ctrl_gates | ss_cold, tt | 0 errors at both, 17.25 ns at ss_cold, 44 s | 0 errors, 18.36 ns, 36 s |

So a tolerance of 1e-4 in every deck does not carry every deck through on the main line
either: it makes the wake deck stop at ss_cold and lose its operating point at sf_cold, where
5e-4 runs through. The wake stop at ss_cold falls at the instant where the same deck stopped
with a 39 ns control delay at reltol 1e-4 (1.40292 us, note on the control delay in the macro
decks), 28 ns after the falling clock edge at 1.375 us: it is tied to an event of the circuit,
not to the control delay. The figures of the decks that ran through agree with the 5e-4 runs
within 0.05 ns on access and 1.1 ns on the control blocks' delay.

### Sixth attempt: the input flip-flops' master input buffered

The wake stop at ss_cold at reltol 1e-4 was cut to a reproducer (the deck that `signoff sim`
wrote, `tran 20n 1450n 0 20n`, saving the flip-flops' internal nodes): it stops at
1.40293 us as the whole deck does (230 s), and at 5e-4 the same cut runs to 1.45 us. At the
stop the masters of the input flip-flops (`inlatch`) of ADDR0, ADDR1, ADDR2, ADDR5, DIN0 and the
captured READY are switching together: the macro's clock reaches them about 26 ns after the
falling pin edge at 1.375 us, the master pass gates open, and each master node `m` is being
charged or discharged through its pass gate from the input delay's last stage, a stack of
four 0.15 um devices, while `mb` swings 0.25 V in the last 3 ns. The one change tried was
in the circuit: two inverters of the local clock's size between the delay stack and the
master pass gate, so that a strong driver and not the stack drives `m` (branch inlatch-buf,
not merged). Each row is one run with that change:

| Run | Result with the buffer | Without it |
|---|---|---|
| wake reproducer, ss_cold, reltol 1e-4, to 1.45 us | runs through, 119 s | stop at 1.40293 us, 230 s |
| whole wake deck, ss_cold, reltol 1e-4 | runs through, 457 s | stop at 1.40293 us |
| store_return reproducer, ff_hot, reltol 5e-4, `tran 20n 320n 0 20n` | runs through, 27 s | stop at 275.162 ns ("cause unrecorded"), 107 s, on the same commit |
| whole wake deck, sf_cold, reltol 1e-4 | operating point fails (gmin and source stepping) | the same |
| whole wake deck, ss_cold, reltol 5e-4, co-simulated delay 33 ns | stop at 1.52315 us, where the slaves of the same flip-flops switch 23 ns after the rising edge | stop at 1.653 us with the shunt (fourth bisection) |
| inlatch_unit, all five corners, reltol 5e-4 | input_hold and input_set met (0 and 0) | met |
| wake at the CI configuration (5e-4) | 1.606 us at ff_hot and 1.619 us at fs_hot, 0 errors; operating point failed at tt and sf_cold; stop at 4.32834 us at ss_cold | runs through at all five |
| access, ss_cold, 5e-4 | stop at 2.83984 us | 115.374 ns |
| sleep, ff_hot, 5e-4 | 0.712 uA | 0.710 uA |
| power, tt, 0.6 V, deck's 1e-4 | operating point failed | 2.048 uW |

The buffer removes both reproduced stops, so the first of them is tied to the input
flip-flops' master opening onto the weak delay stack, but it brings a stop into the access deck
at ss_cold and costs the operating point of the wake deck at tt and sf_cold and of the power
deck at tt, so it stays off the main line. The stops of the wake deck at 1.523 us with 27, 33
and 39 ns and at 1.40293 us without the buffer both fall where many of the macro's 24 input
flip-flops switch at once; the access stop at 2.83984 us equals the one that the 27 ns delay
brought (2.83961 us).

### Seventh attempt: sharper local clock in the input flip-flops

The flip-flops' two local clock inverters were drawn at twice their width (PMOS 0.6 um, NMOS
0.3 um), so that their pass gates open faster, in copies of the decks that `signoff sim` wrote
for the CI run (not on any branch). The wake reproducer at ss_cold at reltol 1e-4 still
stopped, at 1.40314 us; the store_return reproducer at ff_hot ran through (26 s); and at the
CI configuration the whole wake deck stopped at tt at 275.578 ns and at ss_cold at 1.92134 us,
and its operating point failed at sf_cold. The change was dropped.

### Eighth attempt: a read-margin stop cut to one trial

Sizing the replica's wire loads from the generator's estimates (9.6 fF on its wordline and
102.4 fF on its bitline, in place of the fixed 10 fF and 100 fF) made 2 of 30 read-margin runs
at tt and 1 of 30 at tt and 0.55 V stop at `xcol.xr0.q` (`signoff sim` on the branch
tile-macro, not merged). Sample 20 stops in the third trial of the search (code 1) at 143.355 ns, and a
deck with that trial alone (`tran 5n 250n 0 1n`, the trim sources at code 1, CAL high) stops
at the same instant in 1.5 s. The stop falls as the replica's detector switches (its input
falls from 0.11 V to 0.03 V and the next stage from 0.60 V to 0.14 V within the last 3 ns),
while the named cell node sits at 0.6 V with both of its rails quiet. Each row is one run of
the one-trial deck with the single change in the first column:

| Change | Result |
|---|---|
| none | stop at 143.355 ns, 205 accepted and 45 rejected timepoints |
| stop time 150 ns in place of 250 ns | runs through |
| the trial after the two before it, as in the bench | stop at 143.355 ns |
| `vntol=1e-5`, `abstol=1e-10`, `gmin=1e-10` or `rshunt=1e12` | runs through, 324 and 37 |
| `method=trap` | runs through, 295 and 20 |
| `maxord=1` | runs through, 559 and 262 |
| `chgtol=1e-16` | runs through, 537 and 129 |
| replica loads back at 10 fF and 100 fF (whole sample) | runs through |

Every change tried removes this stop, including the stop time, which only moves the steps
the transient takes. The stop therefore depends on the exact sequence of steps rather than
on a node or device that the changes mend, as the other seven attempts found.

## 3 Cause

Not found. The results rule out the matrix solver (SPARSE stops at the same instant) and do
not follow any one block or setting: 1 pF and 1 nF on VDD remove the wake stop while 10 pF keeps
it, trap removes the store_return stop and brings others, and the first-order method carries
both reproducers through at two to three times the timepoints and cannot finish the whole
decks within their limits. The stops behave as a sensitive event in the Newton solve, not as a
step-size limit: once one solve fails at an ordinary step, every retry at a smaller step fails
too. A reading of ngspice's transient loop fits this, although no run has shown it directly:
after a failed solve the retry starts from the last Newton iterate, not from the accepted
solution, and the kit's PSP and junction models, compiled through OSDI, apply no voltage
limiting and no predictor of their own, so a retry that starts from a diverged iterate cannot
recover. Showing it would need a build of ngspice that prints the iterates, which this machine
does not have.

## 4 Status

Eight recorded attempts did not find the cause of the transient stops; the sixth tied one stop to the input flip-flops' master opening onto the weak delay stack, but its circuit change moved the stops and cost operating points elsewhere. Every setting tried
moves the stops between decks and corners instead of removing them. The shunt mends the
operating point of the R36 reset state, but with that reset state it brought stops into
store_return, access and the control gate bench. A tolerance of 1e-4 carried wake through at
every corner with the shunt and the R36 reset state, but on the main line's circuit it stopped
wake at ss_cold and failed its operating point at sf_cold (fifth attempt), and for every deck
it would about double the time of the wake, access, decoder, tile and control benches, which
the CI run, already 66 minutes against the 30-minute aim, cannot carry. The configuration
therefore stays at gear, reltol 5e-4 and KLU, with store_return, power, read_margin and the
model's decks setting reltol 1e-4 in their own decks. With it every deck ran through in the CI
run of the commit "Pending reasons of the transient stops and the reset in sleep after the
fourth bisection" (66 minutes, SIGNOFF OPEN for the macro, SIGNOFF PASS for the tile), as in
the CI run before it. No single setting carries every deck through, so the aim that no deck
set its own tolerance is not met, and the pending row `transient_stops` says so with the cost.
The reset state of review R36, whose operating point needs the shunt, stays off the main line
until one setting carries store_return, wake, access, the control gate bench and the
reset-from-sleep bench through together (pending row `reset_in_sleep`).

A reading of ngspice's current sources (the transient loop, the Newton iteration, the load
driver, the node convergence test and the OSDI load; not necessarily the code of the
installed ngspice 45) was made to find what reports the unnamed failures, and it does not
explain them. A stop names no node when the last iteration's non-convergence came from a
device during the load, since the load driver then clears the named node. Of the device kinds
in these decks, the OSDI glue reports non-convergence only when a model limits a voltage, and
the kit's PSP, JUNCAP, resistor and varactor sources contain no `$limit` call; the XSPICE
bridges report it only with input limiting, which is off and which the review found to change
nothing. So the source of the report is not found. What the reading does confirm is the other
point of section 3: after a failed solve ngspice cuts the step and retries without restoring
the last accepted solution, and the OSDI glue evaluates the kit models at the last iterate,
with no predictor of its own.
