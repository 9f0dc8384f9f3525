# The trim search ends at code 0 with SAT set at tt

## 1 Failure

In the wake bench at tt the trim search ended at code 0 and the last comparison set SAT:
at every trial code the replica buffer still read its input as high.

## 2 Cause

The compare is taken at the replica strobe, when the replica bitline has fallen only to
about 0.1 V, so the midpoint reference sits near 0.35 V at tt. The read buffer's trip point
spans 0.35 V (code 0) to 0.27 V (code 7) at tt in a DC sweep, so the whole range lies at or
below the midpoint.

## 3 Status

Not mended in the first cut. The read margin stays well above its limit because the
bitline swings nearly rail to rail, and SAT reports the condition as the specification
asks. Raising the trip range by about 50 mV (a stronger pull-up and a weaker base leg) or
taking the compare later in the cycle would centre the search; either needs a new run of
the read-margin and access benches.

## 4 Reach of the trim legs

The seven equal pull-down legs move the trip point by the logarithm of the leg count, so
codes 4 to 7 lie within about 10 mV of each other and the range from code 1 to code 6 is
only 30 mV to 45 mV. The scratch DC sweep of all eight codes (30 mismatch copies a corner,
run dc_base under build/trim) also found the trip non-monotonic between codes 3 and 4 in
6 to 8 of 30 samples at every corner except ff_hot, because the steps there are smaller
than the mismatch of the minimum-size legs.

The buffer was redrawn with geometric weights: a base leg and a T0 leg of minimum length,
a T1 leg at 0.2 um that is about six times as strong as the base, and a pull-up leg that
T2 switches off. Its trip points from the same sweep (run dc_v1) are given below, with
the nominal sample in brackets, in mV.

| Corner | Code 0 | Code 1 | Code 4 | Code 6 | Code 7 |
|---|---|---|---|---|---|
| tt | 338-375 (360) | 329-351 (339) | 287-321 (307) | 254-285 (271) | 251-278 (266) |
| ss_cold | 321-360 (344) | 313-336 (324) | 276-311 (296) | 245-276 (262) | 243-270 (258) |
| ff_hot | 372-405 (392) | 355-378 (366) | 300-337 (323) | 261-292 (277) | 256-283 (268) |
| sf_cold | 342-380 (364) | 334-357 (345) | 302-338 (323) | 271-302 (287) | 268-296 (283) |
| fs_hot | 289-325 (311) | 278-300 (289) | 228-261 (248) | 193-223 (209) | 189-216 (203) |

Every nominal step is 28 mV or less. The spare code at the top is now missed by 14 mV at
fs_hot and 12 mV at ff_hot (56 mV and 48 mV before), and the spare code at the bottom by
31 mV at sf_cold and 11 mV at ss_cold. The step from code 3 to code 4 still reverses in
11 of 30 samples at sf_cold.

The bench at ss_cold (`signoff sim signoff/pistil.toml read_margin --corner ss_cold --samples 30 -j 3 --out build/trim/ss_cold_v1`) read every row right in all 30 samples at the code its search ended on (code 0, since that bench still ran the first cut's replica), with a strobe slack of 11.8 ns to 35.7 ns and a read margin of 197 mV to 232 mV.

## 5 Status

Not closed. The five corners need code 1 at least 10 mV above and code 6 at least 10 mV
below the reference, and the buffer's trip moves against the reference by about 60 mV
between sf_cold and fs_hot. Code 1 to code 6 must then span about 120 mV, which five
steps of at most 30 mV barely cover even when they are equal. Two effects keep the
steps unequal. Added legs compress in the logarithm (code 2 to 3 and code 6 to 7 move by
only 4 mV to 8 mV), and the step where T2 removes the pull-up leg changes from 3 mV at
sf_cold to 23 mV at ff_hot, because the strength ratio of the minimum-length NMOS legs
changes with temperature. A single inverter with long NMOS legs (5 um to 10 um) halves
the corner spread of the trip against the reference, but it is so strong that the pull-up
would need tens of micrometres. The base leg's mismatch (0.15 um by 0.13 um) sets most of
the spread at codes 0 and 4, so a wider base with a matching pull-up is the next step.

The redrawn buffer was then run with the replica whose held reference lets the search end
inside the range (note on the held reference, a branch that did not land). At ss_cold the search ended at
codes 4 to 7, and 10 of 30 samples read a row wrong (`signoff sim signoff/pistil.toml
read_margin`, 30 samples): with T2 set only the 0.3 um pull-up is left, and the output rises
too slowly to be ready at the strobe even with the bitline fully discharged. The first cut's
buffer stays, and a trim that reaches further must keep the full pull-up at every code.
