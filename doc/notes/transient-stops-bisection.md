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

Three bisections did not find the cause, so the configuration keeps the settings that carried
every deck through in the last CI run (gear, reltol 5e-4, KLU, with store_return, power and
read_margin at reltol 1e-4 in their own decks), and the pending list says so. No setting of
those tried carries every deck through at lower cost.
