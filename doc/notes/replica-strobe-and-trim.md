# The replica strobe and the trim search across corners

## 1 Failure

The design review found that the midpoint reference sat 15 to 23 mV above the midpoint of the
replica's levels, that the trim search ended at code 0 with SAT set at every corner, that the
compare flip-flop read a buffer still moving, and that the strobe waited for the replica's
full discharge. With the read-margin bench's wordlines driven by a copy of the decoder's read
path, 30 samples at each corner gave the figures below (`signoff sim signoff/pistil.toml
read_margin --corner C`, 30 samples, on the replica of the first cut, before the deck's
step was held to 1 ns).

| Corner | Reference error (mV) | SAT | Least margin (mV) | Strobe slack at ss_cold (ns) |
|---|---|---|---|---|
| tt | 27.3 to 28.7 | 30 of 30 set | 227.3 | |
| ss_cold | 20.5 to 22.0 | 30 of 30 set | 177.0 | 17.8 least |
| ff_hot | 33.6 to 35.4 | 30 of 30 set | 175.3 | |
| sf_cold | sample 4 stopped ("timestep too small") | | | |
| fs_hot | 25.6 to 26.9 | 30 of 30 set | 207.6 | |

## 2 Cause

The divider's 5 x 5 um MIM capacitors lie below the kit model's 7 um range and carry the
replica buffer's input on one side only, and the reference moved by 0.45 to 0.48 of the
replica's swing instead of 0.50. The compare flip-flop closes on the strobe, when the buffer
has seen its input settle for only a few nanoseconds. Near its trip point the buffer is a
subthreshold inverter with both devices carrying nanoamperes, so an input 20 to 60 mV from
the trip takes tens of nanoseconds to resolve. At ss_cold, code 0, with the reference 62 mV
below the trip, the output still sat at -48 mV 1 ns before the next rising edge, held down by
the kick of the falling reference through the pull-up's gate-drain capacitance (divider and
latch attempt of section 3).

## 3 Attempts

Each attempt below was judged first in the read-margin deck and, where it got that far, in
the wake and access decks. None landed, and the replica is still the first cut's.

| Attempt | Change | Read-margin deck, nominal, five corners | Wake and access decks |
|---|---|---|---|
| Strobe 1 | replica wordline turned off by the strobe, own NAND2, decoder-like pull-up; inverter detector 0.3/0.13 and 0.3/0.18, five stages | strobe 1.26 (ss_cold) to 0.51 (ff_hot) times the typical 0.1 V discharge | not run |
| Strobe 2 | as 1, detector 1.5/0.13 and 1/0.13 | 1.50 to 0.63 | not run |
| Strobe 3 | as 1, detector with the read buffer's devices (3/0.25, 0.6/0.25), three stages | 1.37 to 0.74; reference within 2 mV of the midpoint, but 0.56 to 0.66 of the supply | not run |
| Divider and flip-flop | divider 8 x 8 um and 8.25 x 8.25 um, replica wire capacitance 42 fF, compare clocked six slow gates after the strobe | reference error -0.5 to 6.4 mV, SAT set at all five | wake stopped at 3 of 5 corners, access at ss_cold stopped (reltol 5e-4) |
| Divider and latch | as above, compare a latch open for the evaluate half | SAT clear at tt, ff_hot, sf_cold, fs_hot | wake stopped at 4 of 5, access stopped (5e-4) |
| Divider and set-only latch | as above, compare cleared in precharge and set once in evaluate | reference error -0.7 to 6.5 mV, SAT clear at tt, ff_hot, fs_hot | access at ss_cold ran through at reltol 1e-4 (113.8 ns); wake at 1e-4 stopped at ss_cold and fs_hot in the search cycles |
| Trim | T2 switches an 8 um pull-up leg, legs at 0.13 um | range 93 to 168 mV | not run |

The ratio in the strobe rows is the strobe delay after the wordline divided by the time that
the typical cell takes to pull RBL below 0.1 V; the strobe must not come before the weakest
of 30 cells, which at ss_cold takes 1.17 times the typical cell (41.1 ns against 35.1 ns). At
0.55 V and 0 C a gate is about five times slower than at tt while the cell's discharge is
about 3.5 times slower, and a detector at mid-supply carries only nanoamperes at ss_cold, so
the same chain is late at ss_cold and early at ff_hot. In attempt 3 the reference followed the
replica's capture level, but that level moved from 0.06 V (ss_cold) to 0.20 V (ff_hot), so the
reference ranged from 0.56 to 0.66 of the supply while the read buffer's trip at code 0 ranged
from 0.53 to 0.60.

The trip point of a subthreshold inverter moves by about 17 mV for each factor of e in the
strength of its pull-down, so a trim that reaches 150 mV needs a strength ratio of several
thousand, and the trial trim's 8 um leg loaded both RBL and the reference. The compare
settles for tens of nanoseconds whenever the reference lies within a few tens of millivolts
of the trip, and every compare that waited for it made the slice and the macro stop in the
search cycles.

## 4 Status

The strobe, the reference and the trim stay open, each as a row of the read-margin bench in
the pending list with its figure. The next step is a trimmed reference or an offset at the
buffer's input, compared by a latch that regenerates in a bounded time.
