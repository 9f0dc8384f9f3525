# The input flip-flops took the next cycle's inputs at ss_cold

## 1 Failure

At ss_cold every operation ran one cycle early, because the input flip-flops captured the
ADDR, WEN and DIN values that are driven 5 ns after a rising edge at that same edge
(design review, R26). The flip-flop bench did not show it. It drove CLK straight into a
lone flip-flop and instantiated the cell with five ports, one fewer than the cell has.

## 2 Cause

The master closes long after the pin edge. In the flip-flop bench, with the macro's clock
path rebuilt (the kit's sg13g2_buf_2 driving 24 flip-flops, the decoder's clock stages, one
sg13g2_inv_1 and 50 fF of estimated wire), the delays from the pin edge are those below.
The buffer's devices are 0.13 um long, where the low-voltage NMOS is weakest at 0.55 V.

| Corner  | Pin to clki (ns) | Pin to local ck (ns) | Hold at the pins, old cell (ns) |
|---------|-----------------:|---------------------:|--------------------------------:|
| ss_cold | 11.5             | 26.0                 | about 20                        |
| tt      | 2.5              | 4.3                  | 3 to 5                          |

## 3 Fix

D passes through two stacked inverters before the master, each with four 0.15 um x 0.13 um
devices in series on either side. The chain uses the buffer's channel length, so its delay
follows the clock insertion over the corners: 27 ns at ss_cold, 2.9 ns at tt and 1.2 ns at
ff_hot. A sweep of the D change time gave a hold at the pins of 0.5 ns or less at every
corner, against the 5 ns limit, and a setup between 30 and 40 ns at ss_cold. Clock-to-Q is
unchanged (33.6 ns at ss_cold, from the pin edge).

The bench now rebuilds the macro's clock path, changes D through 2 kOhm 5 ns after each pin
edge in both directions, and counts in `hold_errors` every edge at which Q took the late
value, missed a capture or settled later than 60 ns. With the old cell it counts 16 errors at
ss_cold. It also ramps a flip-flop's rail from 0 V with SET high and prints `set_errors`.
