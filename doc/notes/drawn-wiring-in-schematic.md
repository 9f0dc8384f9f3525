# The drawn cell's wiring in the schematic array

## 1 Failure

The compact cell's extraction gives, a cell, 2.02 fF on RWL, 2.00 fF on WWL, 0.98 fF on RBL,
0.98 fF on WBL, 0.89 fF on WBLB and 1.06 fF on VGC (coupling counted whole,
`tools/wire_caps.py` on the tile of the commit "Tile script: qb runs to the read stack on
Metal2 over the pull-up row"), against the 0.6 fF and 0.4 fF that the schematic levels carry.
On the branch wires (not merged) the generator took these figures for the lines of the
cells simulated as loads, and the replica's wordline and bitline loads were sized from the
same figures (one RWL, and the RBL wiring of a number of columns on its four read ports).
Each row is a `signoff sim` run of that branch at the corners named:

| Replica bitline wiring | Bench and corners | Result |
|---|---|---|
| four columns (252 fF) | read_margin, ss_cold, 30 samples | 13 of 30 read a row wrong: the strobe came 75 to 91 ns after RWL and up to 117 ns after the falling edge, too late for the output flip-flop, against 62 ns for the weakest cell to reach 0.1 V |
| four columns | access, ss_cold | stop at 1.842 us, "timestep too small", cause unrecorded |
| three columns (189 fF) | read_margin, ss_cold, 30 samples | 1 of 30 reads a row wrong (sample 2, strobe 110 ns after the falling edge); strobe slack 10.6 ns and more in the others |
| three columns | access, ss_cold | 123.5 ns to the last DOUT bit, over the specification's 120 ns; far RWL 35.0 ns, RBL half 71.3 ns, buffer 87.0 ns, replica wordline 44.5 ns, detector 93.4 ns, strobe 106.5 ns; stop at 2.995 us in the last read |
| two and a half columns (157 fF) | read_margin, ss_cold and ff_hot, 30 samples each | every read right at ss_cold (least slack 6.9 ns); at ff_hot the strobe comes 2.5 ns before the cell reaches 0.1 V, and 1 of 30 at 0.65 V and 4 of 30 at 0.55 V read a row wrong |

## 2 Cause

The RBL with the drawn wiring holds about 2.5 times the wire capacitance of the estimate, so
the weakest cell at ss_cold needs 62 ns from RWL to 0.1 V, against the plan's 45 ns. The
replica's delay is a fixed gate delay plus its bitline's fall: the fixed part dominates at
ff_hot and the fall at ss_cold, so a replica load that keeps the slow corner inside the
half cycle strobes too early at the fast corner. Access at ss_cold then exceeds 120 ns with
the strobe placed for ss_cold alone.

## 3 Status

Not mended. The schematic levels keep the 3.0 um x 2.0 um estimate, so the macro's access
and read-margin figures stand for that wiring and not for the drawn cell's; the pending list
says so. A faster read path is needed first: a stronger read stack or a shorter RBL (two
half columns of 32 cells), and a replica wordline that rises with the far RWL instead of
9.5 ns after it.
