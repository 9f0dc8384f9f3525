# The gate bench counted every output as wrong

## 1 Failure

The first run of the control gate bench at ss_cold printed 200 errors in 200 checks,
although the outputs switched and the measured clock-to-output delays (12.7 to 17.2 ns) were
plausible.

## 2 Cause

In ngspice's control language `>` redirects a command's output to a file. The line
`let got = level > half` therefore assigned the sampled voltage itself to `got` and wrote a
file named `half` into the run folder, and a voltage never equals a logic value of 0 or 1.

## 3 Fix

The comparison is written `level gt half`. The bench counts matches and prints the
difference from the number of checks, so a comparison that cannot be made also counts as an
error.
