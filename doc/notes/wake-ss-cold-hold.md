# The wake bench at ss_cold loses a word to the input hold race

## 1 Failure

The wake bench fails at ss_cold with three data errors and no figure. Row 50 holds 1
after the wake instead of 0, the read of row 50 returns 1 and the read of row 13 returns 0.
Row 44, written on the edge where SLEEP is taken, holds and reads 0 as it should. The header
swap itself is clean (least VDDM 0.365 V, trim code 0 with SAT set).

## 2 Cause

A run of the same deck cut at 2.4 us shows every operation executing one cycle early, the
race of design review item R26. The bench drives WEN high for the write in cycle 4 at
1005 ns, and it crosses half supply at 1006.0 ns. The macro's buffered clock crosses half
supply at 1008.3 ns, so the input flip-flops take the new value at edge 4 (WEN captured high
at 1022 ns). The wordlines follow one cycle early in the same way. They are listed below.

| Write, as driven | Intended edge | Wordline rise | Executed at edge |
|---|---|---|---|
| row 50, data 0 | 6 | none | 5, where READY is still captured low, so it is dropped |
| row 13, data 1 | 7 | 1655.7 ns | 6 |
| row 44, data 0 | 8 | 1905.7 ns | 7 |
| row 50, data 1 (first request of the sleep) | 9 | 2155.7 ns | 8, the SLEEP edge, where READY is captured high |

The first request of the wake writes, which must be refused, therefore lands on the SLEEP
edge while READY is still captured high and overwrites row 50. After the wake the read of
row 50 is taken on the edge where READY rises and is dropped, so every later read returns
its neighbour's word. At tt and ff_hot the same sequence passes with no error.

## 3 Fix

The input flip-flops now delay D into the master by about as much as the clock insertion,
so the hold time at the pins is at most 0.5 ns at every corner (note on the input hold). The
wake bench, with its inputs still changing 5 ns after the edge, then passes at ss_cold:
first correct read 1.679 us after the rail switch, no data error (`signoff sim` on the
commit "reltol 5e-4 with KLU for every bench").
