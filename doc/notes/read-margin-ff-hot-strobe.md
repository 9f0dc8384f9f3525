# A read at ff_hot is strobed before the read buffer switches

## 1 Failure

In the 30-sample read-margin run at ff_hot with reltol 1e-3 (`signoff sim` on the commit
"Read margin: trip point from a DC sweep"), sample 22 reads row 3, which holds 0, as 1 at the
searched code, so the run gives no margin. The other 29 samples read every row right. In the
CI run at reltol 5e-4 the same sample read every row right (margin above 259 mV), so the
read sits on the edge of the strobe timing rather than well past it.

## 2 Cause

The levels are not the problem. At the strobe, 7.0 ns after the falling edge, RBL is at
65 mV and 83 mV for the two rows that hold 0 and at 664 mV for the rows that hold 1, and the
buffer's DC trip point at the searched code 0 is 364 mV, so the level margin of this sample
is about 280 mV. The strobe comes from the replica, which at ff_hot discharges its
four-column bitline in a few nanoseconds and closes the output flip-flop before the column's
read buffer has finished switching on the slower of the two zeros. The strobe tracks the
replica's full discharge plus three gates, not the buffer of the weakest cell, as the
review's strobe findings (R16 and R29) describe. The search ending at code 0, its weakest
pull-down, slows the buffer further.

## 3 Fix

Open, with the strobe and calibration repairs of the corner work: the strobe must be placed
from the weakest sampled cell's buffer output, not from the replica bitline alone
(`strobe_placement` in the pending list).
