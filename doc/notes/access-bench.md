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

## 3 Status

Open. The measures are to be written with `fall=1` from a time just before the chosen
edge, and the count with `gt`. The read path needs a budget per stage at ss_cold
against the 120 ns limit before the strobe delay or the DOUT driver is changed.
