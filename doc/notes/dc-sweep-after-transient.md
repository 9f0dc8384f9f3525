# The retention bench swept nothing in its second inverter

## 1 Failure

The second butterfly curve of the first retention bench followed its sweep exactly,
and the hold SNM came out as 235 mV on one lobe, above half the rail.

## 2 Cause

The sweep limit was written as `$&rail`, a vector of the transient's plot. After the
first `dc`, the current plot had no such vector, so the second `dc` line was rejected
and `wrdata` wrote the first sweep's plot again.

## 3 Fix

The rail is kept as a string variable (`set rail_volts = "$&rail"`) before any sweep.
The sign-off tool also voids a run on the 'Bad syntax' error that this printed.
