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
