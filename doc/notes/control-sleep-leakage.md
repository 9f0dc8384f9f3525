# The sleep figure left out the control block

## 1 Failure

The sleep figure of 0.494 uA at ff_hot was taken with the control logic co-simulated through
d_cosim, which draws nothing but the leakage of its ten output inverters. The real control
block is the flow's routed netlist of 86 kit cells on VDD, and VDD stays up in sleep. Run on
transistors in the sleep bench with the clock tree of three sg13g2_buf_16 that the flow then
built, the block drew 0.309 uA, and the figure rose to 0.792 uA. That is more than the
0.20 uA reserve of the sleep budget by itself.

## 2 Cause

The block's leakage had no line in the bench. Its clock tree was sized to bring the
clock-to-output near the 22 ns that the co-simulated logic carries, not for leakage. The
three sg13g2_buf_16 account for about 80 nA of the block's current, the difference to the
same block with sg13g2_buf_1 in the tree.

## 3 Fix

The sleep bench now runs the macro on the routed block in place of d_cosim.
`netlists/ctrl_cells.sp` defines the `ctrl` subcircuit over `ctrl_routed`, with its VDD
through a 0 V source, and the bench prints that current as `ctrl_leak_ua`. The current is
part of `vdd_ua`, so `leakage_ua` contains it. The clock tree was then made smaller (note on
the control clock tree).

This way was chosen over a second copy of the block beside d_cosim, driven from the same
pins. In the macro the block holds exactly the state that the logic reaches in sleep, with
CMP from the macro's own compare and its outputs loaded by the header, the latches and the
inverters that they drive. The macro's sleep entry also follows the block's own timing, and
the deck holds no XSPICE device, so ngspice keeps its truncation tolerance. A copy beside
d_cosim would have needed CMP from the bench and would have counted the leakage of the
co-simulated logic's output inverters as well. Its risk is the one known from the other
decks: with two of the clock trees tried the run stopped with "timestep too small" at node
"vdd" (note on the control clock tree).

The bench stops the clock, low, after edge 12, a cycle after the periphery switches off. It
takes the highest clock level from 3.5 us to the end of the run (`clk_sleep_mv`) and gives
no figure if it exceeds 50 mV. With the clock stopped low the clock tree's outputs are low,
each flip-flop's slave holds its state and its master follows D, and with SLEEP high the
state register stays in ASLEEP, so no node of the block moves.
