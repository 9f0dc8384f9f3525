# The held midpoint reference and the trial compare

This design was built on a branch (calib), together with the control logic that raises CAL one
edge before the first trial (with the header swap in a wake, and on the first edge after
reset, which leaves the logic in PERIPHERY_ON with CAL low). It is not on the main line,
for the reason given in section 5. The branch's commits were lost when the machine of the
session that made them was shut down; the figures below are the record of its runs, and the
design is described closely enough in section 1 to be built again.

## 1 Design

The replica samples its midpoint reference once a search and holds it. In the first cycle with
CAL high (the cycle after the header swap in a wake, the cycle after the first edge after
reset) the sample switch ties the lower plate of the divider to the replica bitline. Mid, reset
to VDDP in precharge, then moves by half of the bitline's fall. The strobe opens the switch, and
mid holds the midpoint of the levels at capture until CAL falls. Each trial presets the replica
buffer's output to half of VDDP in the precharge half, releases it at the falling edge, and a
cross-coupled latch takes the direction in which the output moved a fixed chain delay later
(about 54 ns after the falling edge at ss_cold, 8 ns at ff_hot). CMP is held in an SR latch
until the next decision.

## 2 Failures on the way

Each row is one change, judged in the read-margin bench (`signoff sim signoff/pistil.toml
read_margin`, two or thirty samples) or in a unit copy of the compare with an ideal reference.

| Failure | Cause | Fix |
|---|---|---|
| Held reference 0.47 V against a midpoint of 0.32 V at tt | a sample switch between mid and a hold node, at mid-rail, is a subthreshold device of megohms, so the hold node never reached mid | the switch moved to the divider's lower plate, where it works near ground |
| Plate 0.26 V behind a bitline falling 40 mV/ns at tt | a 0.6 um switch is too weak for the series capacitance | 4 um, then 2 um at 0.35 um length, whose lower threshold still conducts with the gate at VDDP at ss_cold; with 4 um at 0.13 um two of thirty samples at ss_cold sampled 12 and 20 mV high |
| Reference drifting 4 to 8 mV a trial at tt | the open switch leaked from the bitline, which was precharged every cycle | the replica precharge stays off once the reference is sampled, so the bitline stays low in the trials |
| Reference 10 mV low where the trial's output sits near half supply | the buffer's output kicks mid through its gate-drain capacitance (about 3 fF), and in the sample cycle the output sat near ground | output clamp to half supply while sampling, and a 12 um upper plate; at ff_hot the buffer outdrives the clamp, so the plates were enlarged (error at ff_hot from 8.7 to under 4 mV in two samples) |
| Sample cycle capture 9 ns before the next edge at ss_cold | the divider adds about 110 fF in series to the replica bitline while it samples | as much capacitance is switched off the line while sampling, so the sample cycle keeps the reads' timing |
| Compare always reading "below the trip" at ss_cold, and a metastable CMP | the latch was enabled while its inputs still conducted and pulled the soft side; a latch input at a 0.3 um switch at mid-rail barely conducts at ss_cold | the pair is enabled two gates after the inputs open, the input and preset switches are 0.5 um NMOS; decision threshold within 0 to 15 mV of the DC trip at all five corners in the unit copy |
| A latch with sides starting at VDDP and a 0.6 um by 0.5 um input pair, and a chain of three auto-zeroed inverters, in the unit copy | the input pair and the inverters work from half supply, where every device at 0.55 V and 0 C carries nanoamperes; neither resolved 150 mV within the evaluate half at ss_cold | not used; the latch came back with a 1 um long input pair (section 5, attempts 5 and 6) |

## 3 Figures in the read-margin bench

The bench runs the search as one transient with the sample cycle, checks every trial against
the replica buffer's own DC trip, and reads at the searched code. On the first cut's read
buffer (`signoff sim signoff/pistil.toml read_margin`, 30 samples a corner):

| Corner | Reference error, worst | Codes reached | SAT | Spare code, top and bottom, least | Compare error, worst | Read errors |
|---|---|---|---|---|---|---|
| tt (21 of 30 samples, before the compare changes of section 5) | 5.8 mV | 0 and 1 | 2 of 21 | -28.6 mV, 33.4 mV | 14.2 mV | 0 |
| ss_cold (30 samples, before the compare changes of section 5) | 4.9 mV | 4, 6 and 7 | 3 of 30 | 6.8 mV, -9.2 mV | 10.1 mV | 0 |

So the held reference meets the reference_error row at both corners (30 to 35 mV before), and the
search now ends inside the range at ss_cold. The first cut's trip range still lies too low at tt
(no spare code at the top) and, by 9 mV, too high at ss_cold at the bottom.

## 4 Limits found

At ss_cold the buffer carries about 0.1 nA at its trip, so over the 54 ns window its output moves
only a few millivolts for a reference 10 mV from the trip. The decision there rests on the latch's
offset and on the kick of the preset switches, and the compare's error reaches the 10 mV budget
(row compare_resolution on the branch, 10.1 mV at ss_cold in 30 samples). A longer window would need the trial to start before the falling edge,
which the co-simulated control block's fixed 22 ns output delay does not allow at ff_hot.

## 5 The wake deck with the new compare

With the held reference and the trial compare above, the wake deck (`signoff sim
signoff/pistil.toml wake`, five corners, gear, reltol 5e-4, KLU) ran through at tt, ff_hot and
fs_hot (first read 1.606 to 1.619 us) and stopped at ss_cold and sf_cold with "timestep too
small" ("cause unrecorded"), each time inside a trial's decision, while the latch pair resolved
from near balance. Five changes to the compare were run, the first four at all five corners:

| Attempt | Change | tt | ss_cold | sf_cold |
|---|---|---|---|---|
| 1 | none (the design of section 1) | 1.616 us | stop at 1.20332 us, fire rising over 15 ns | stop at 1.17619 us |
| 2 | the chain's output squared by two kit inverters | operating point failed | stop at 3.74164 us | stop at 0.92195 us, the SR latch set and cleared at once |
| 3 | as 2, and the SR latch set only when sa is high and sb low | runs through | stop at 3.73615 us | stop at 0.91760 us |
| 4 | as 3, a pair with 1.2 um PMOS and 0.35 um NMOS, and no decision in the sample cycle | operating point failed | stop at 2.02445 us | stop at 0.66676 us, the pair resolving at 6 mV/ns from 0.25 V |
| 5 | the pair replaced by a latch whose sides start at VDDP and are pulled apart by a 1 um by 1 um NMOS input pair (within 0 to 15 mV of the trip at five corners in the unit copy) | operating point failed | stop at 5.02675 us | stop at 1.38672 us |
| 6 | as 5 with a 3 um input pair, three corners | 1.616 us, search at code 0 with SAT | stop at 1.67088 us | stop at 1.38672 us |

In attempts 5 and 6 the read-margin bench at ss_cold (three samples) decided every trial "above
the trip" although the reference lay 50 to 67 mV below it: the input pair's gate-drain
capacitance kicks the buffer's soft output down when the tail turns on, while the other input
sits on the stiff half-supply divider.

Attempt 2 at reltol 1e-4 in the wake deck failed the operating point at tt and stopped at sf_cold
at 1.17391 us. Every stop falls inside a trial's decision at 0.55 V and 0 C, and no change so far
removed it without bringing another. The replica with this compare is
therefore kept off the main line, whose replica is the first
cut's.

## 6 Next

A latch whose nodes start at VDDP (attempts 5 and 6) needs its input pair's kick on the
buffer's output matched on the half-supply side, for instance by a second preset node of the
buffer's capacitance in place of the divider. Or the trial runs over two cycles, so the buffer itself
settles far enough from the trip that no regeneration starts near balance; that takes ten
start-up cycles against the plan's eight, within the specification's 4 us wake.
