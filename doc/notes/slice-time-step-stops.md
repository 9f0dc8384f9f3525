# The slice benches stop with "timestep too small" at reltol 1e-3

## 1 Failure

With `method=gear reltol=1e-3 klu` the power and sleep benches on the slice stop at some
corners with "timestep too small". ngspice gives "cause unrecorded" every time. The table
below lists the stops met. The first two rows are from the 25-cycle power bench before the
array n-well was tied to VDD (note on the floating n-well), the others from the benches as
they now stand.

| Bench | Corner | Stop | Time in the sequence |
|---|---|---|---|
| power, 25 cycles | tt | 6.143 us | read of row 55, 18 ns after the falling edge |
| power, 25 cycles | tt at 0.5 V | 5.167 us | read of row 53, 42 ns after the falling edge |
| power | tt at 0.5 V | 1.288 us | 38 ns after edge 5, as READY rises |
| power | ss_cold at 0.5 V | 1.562 us | first command cycle, 62 ns after edge 6 |
| power | sf_cold | 3.275 us | write of row 50, 25 ns after edge 13 |
| power | fs_hot | 1.284 us | 34 ns after edge 5, as READY rises |
| sleep | ss_cold | 2.527 us | sleep entry, 27 ns after edge 10 |
| sleep | fs_hot | 1.284 us | 34 ns after edge 5, as READY rises, as in the power run |

The operating point of the slice fails dynamic and true gmin stepping at tt, sf_cold, fs_hot
and at 0.5 V (at tt the matrix is singular at the noise node of a decoder NMOS,
`xmac.xdec.xhn1b`). It is reached by source stepping in about 60 s (about 2,000 iterations)
at tt at both tolerances. At sf_cold with VDD at 0.5 V source stepping fails as well, so
that run does not start. Before the n-well was tied, source stepping also failed at tt at reltol 1e-4.

## 2 Cause

Not found. ngspice names no node, and the 25-cycle run at tt is unchanged with `itl4=100`
(the same 3,529 accepted and 1,083 rejected timepoints and the same stop), so no timepoint
reached the iteration limit and the step collapses through truncation-error rejections,
which ngspice does not attribute to a node. In the last accepted timepoints of that run the
read buffer output rises by 0.4 V in 1 ns while RBL falls, and the seven trim-leg nodes of
the read buffer sit below ground, cut off by their enable switches, because the search ends
at code 0 (design note on the trim range). The other stops fall in other parts of the
sequence. Two of them (sf_cold power, ss_cold sleep) lie within the 5 ns in which the
control outputs ramp, 22 ns after a rising clock edge. No source, load or pin of the bench
is connected to the nodes that move at the stop.

## 3 Status

Open. The power bench now measures 8 cycles (edges 9 to 17) and ends at 4.25 us, to keep
within its time budget. At reltol 1e-4 the cut bench runs to the end at tt and gives
2.048 uW against 2.034 uW at reltol 1e-3, in 393 s against 200 s. The sleep bench at ff_hot
gives the same figure at both tolerances (0.49388 uA) in 262 s against 197 s.
