# The sleep figure was taken while the periphery rail still fell

## 1 Failure

The sleep bench averaged its currents from 10 to 12 us, about 7 us after the clock stops.
At ff_hot the periphery rail VDDP was then still falling by about 31 mV a microsecond
(0.388 V at 10 us, 0.326 V at 12 us), and the scaled figure fell with it by about 1.2 % in
each microsecond (0.634 uA over 10 to 11 us, 0.621 uA over 11 to 12 us). The figure of
0.627 uA was therefore a point on a decay, not the leakage of the macro in sleep.

## 2 Cause

With P_per off, VDDP is held by nothing but leakage. It discharges through the decoder,
drivers and column until the leakage of P_per balances that of the periphery. At ff_hot
this takes about 30 us from the sleep entry, and VDDP settles at 14.7 mV. As VDDP falls,
the column's currents change sign and size, as the table below shows (slice, ff_hot,
averages over the windows named). The first column comes from the run made before the array n-well was tied
to VDD (note on the floating n-well), the second from the run after it.

| Quantity | VDDP falling, 0.39 to 0.33 V (10 to 12 us) | VDDP settled (35 to 40 us) |
|---|---|---|
| VDD supply current | 48.6 nA | 48.8 nA |
| VRET supply current | 10.9 nA | 25.0 nA |
| Column current from VDDM | 13.8 nA | 28.0 nA (438 pA a cell) |
| Column current from VDDP | 24.1 nA | -7.3 nA (returned into VDDP) |

The column's current from VDDM doubles once VDDP is near ground, most likely because the
bitlines follow VDDP down and the cells' access devices then see the whole retention
voltage. The bitline levels were not saved, so this is not confirmed. The current that the column returns into VDDP flows to ground
through the periphery and lowers no supply current, so scaling it by fifteen would credit
the macro with current it does not save.

## 3 Fix

The bench idles to 50 us with a step of at most 100 ns and averages the currents over the
last 5 us. It compares the rails and the scaled figure with those of the 5 us before, and
it prints `leakage_ua` only if neither rail moved by 0.5 mV or more and the figure by 1 % or
more. Otherwise it stops with an error, so an unsettled run gives no figure. At ff_hot the
rails moved by 0.14 mV and the figure by 0.27 % in a 40 us run. With the MIM capacitors at
their slow corner (wcs) against ff transistors, VDDP still moved by 0.65 mV and the figure
by 1.02 % at 40 us, so the run was lengthened to 50 us, where the same crossing settles
(0.014 mV and 0.02 %, 0.494 uA; note on the corner crossings). The figure is also given only
with VDDM within 20 mV of the retention rail, where the specification sets it.

The bench prints each rail's current (`vdd_ua`, `vret_ua`), the column's currents from VDDP
and VDDM (`column_vddp_ua`, `column_vddm_ua`) and both rails in sleep (`vddp_sleep`,
`vddm_sleep`). The figure is the two supply currents plus fifteen times the column's
current from VDDM and its current from VDDP where that is positive. At ff_hot this gives
0.494 uA, against 0.384 uA had the returned current been credited.

At the other corners VDDP decays far more slowly, so the bench gives no figure there within
40 us. At tt VDDP is at 0.550 V at 40 us and fell by 4.7 mV in the last 5 us, and at
sf_cold it is at 0.522 V and fell by 1.9 mV. At ss_cold and fs_hot the run stops earlier
with "timestep too small" (note on the slice time-step stops), at ss_cold also with the
bench's former length of 12 us and step of 20 ns. The specification sets sleep leakage at
ff_hot only.
