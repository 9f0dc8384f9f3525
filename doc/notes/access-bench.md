# The access bench gave no figure and found DOUT late at ss_cold

## 1 Failure

In the CI run the access bench at ss_cold printed no `tacc_ns`, and 17 of its 18 bit
checks, each taken 5 ns before the rising edge that ends a read, were wrong. DOUT15 crossed
half the supply 116 ns after the falling edge of the cycle that read row 63.

## 2 Cause

Two faults are in the bench. Its `tacc` measures give `fall=11` and `fall=12` together with
a `from=` that starts after the tenth clock fall, so they count from inside their window and
find nothing, and its transition count is a `let` with `>`, which ngspice takes as an
output redirect. The late DOUT is the circuit's: at ss_cold the read path runs through the
kit's clock buffer, the decoder, the bitline, the replica strobe chain, the output
flip-flop and a kit NOR2 on DOUT, all at 0.55 V, and it uses nearly the whole low phase.

## 3 Fix

The bench now finds each edge with `fall=1` from a time just before it, times every DOUT bit
of the two reads that move all sixteen bits (row 63, zeros, then row 62, ones), and takes
the last bit as `tacc_ns`. Every bit must move exactly once in each of these reads and at
most once in the read before them (`extra_transitions`), and every bit is checked at the
end of its cycle (`bit_errors`). Each measure's vector is reset first, so a failed measure
is an error and never an old value.

Two slips of the new bench were met and mended on the way. A `let` with `&` gives no vector
in ngspice, so the test whether a bit crossed half supply is a conditional. A DOUT level
just below ground (-0.2 mV) was taken for a missing measure, so the sentinel is -1 V and the
test is against -0.5 V.

## 4 Stage table at ss_cold

The bench prints the stages of the read of row 63, bit 15, from the falling edge at half
supply. The table below is from the run at ss_cold on the commit "Access bench: the crossing
test as a conditional" (`signoff sim`, reltol 5e-4), against the plan's access budget.

| Stage | From the falling edge | Budget |
|---|---|---|
| Far-end RWL63 at half supply | 32.4 ns | 25 ns |
| RBL15 at half supply | 56.8 ns | |
| Read buffer output at half supply | 68.2 ns | 70 ns with the line above (bitline below 0.1 V) |
| Replica wordline at half supply | 43.4 ns | no later than the far RWL |
| Replica detector | 81.9 ns | |
| Strobe | 94.3 ns | |
| Q15 | 106.1 ns | |
| DOUT15 | 111.2 ns | 100 ns (strobe, latch and DOUT driver within 30 ns) |
| Last DOUT bit (`tacc_ns`) | 115.4 ns | 100 ns on the schematic, 120 ns extracted |

The row is met on the schematic (115.4 ns against 120 ns), but the plan's 100 ns on the
schematic, which leaves 20 ns for extraction, is not. The replica wordline rises 11 ns after
the far RWL, and the strobe comes 26 ns after the column's buffer has switched, so the strobe
placement and the replica wordline are the first places to gain time, with the decoder's
wordline rise second.

A replica with the divider inside the capacitor model's range and a set-only compare latch
gave 113.8 ns at ss_cold (deck of this bench at reltol 1e-4, by hand), with the strobe at
92.3 ns and the replica wordline at 44.3 ns. It did not land, because the wake and access
decks stopped with "timestep too small" in the search cycles (note on the replica strobe and
trim).
