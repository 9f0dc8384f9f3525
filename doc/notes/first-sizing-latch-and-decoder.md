# First sizings of the input flip-flop and the row decoder

## 1 Input flip-flop

Clock-to-Q on a falling Q was 15.8 ns at ss_cold against the 15 ns target. The master
inverter pull-up and the slave pass-gate PMOS were doubled and the output pull-down
became 0.3 um x 0.25 um, which gives 9.7 ns.

## 2 Row decoder

The far-end wordline rose 23 ns and fell 5.6 ns after the clock edges at ss_cold,
against 25 ns and 6 ns. The clock, low-line and wordline pull-down devices were
widened, which gives 16.4 ns and 4.3 ns.

## 3 Sleep clamps

A clamp of 0.15 um x 0.13 um loses to a wordline driver that is still on (0.49 V was
seen). The control logic lowers READY, and with it RE and WE, before it turns the
periphery off, so the clamps only ever hold idle lines.
