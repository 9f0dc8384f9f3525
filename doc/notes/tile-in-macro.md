# The macro's operating point with the extracted tile in its array

## 1 Failure

The macro's simulated array was made the drawn tile (rows 48 to 63, all sixteen columns, from
its extraction) and column 15 below it as schematic cells, 304 cells in all against the 79 of
the schematic array (far column and far row). Every cell and flip-flop was set by `.ic`, as
before. The operating point of the access run at ss_cold was still in dynamic gmin stepping
when `signoff sim` stopped it at the bench's 20-minute limit, and the store-and-return run at
tt left dynamic gmin stepping as failed after about 25 minutes and went on to true gmin
stepping. Before the tile, the same operating points took 998 iterations (224 s, access at
ss_cold) and 1,838 iterations (413 s, store_return at tt) in the CI run.

## 2 Attempts

Each attempt below is a copy of the access deck at ss_cold that stops after the operating
point (`tran 20n 20n`), run by hand with ngspice on this machine while four to eight other runs
shared its cores.

| Attempt | Operating point | Cells afterwards |
|---|---|---|
| Source stepping alone, as an `op` analysis | failed after 445 iterations, singular at a read stack's inner node (`xr10c13_y`) | |
| `.ic` on each cell's read-port nodes x and y as well (x at the rail, y at the rail where QB is high) | still in dynamic gmin stepping after 13 minutes, stopped; the same in the access bench (time-out at 20 minutes) and in store_return at tt (dynamic gmin failed, true gmin running after 30 minutes) | |
| The same, with direct Newton iteration tried first | direct iteration failed at once, then dynamic gmin stepping ran on as above, stopped | |
| `.nodeset` in place of `.ic` for the tile's cells | converged in 983 iterations and 698 s | 256 of the tile's storage nodes on the wrong side, so half the tile started from the wrong data |
| `.nodeset` in place of every `.ic` | converged in 1,913 iterations and 302 s | 536 of 1,380 set nodes wrong, so the tile's cells all fell into one state |

An `op` analysis with dynamic gmin stepping converged in 1,729 iterations (100 s). ngspice
holds `.ic` nodes only in the transient's operating point, so the circuit has an operating
point that gmin stepping finds, and the difficulty comes from holding about 600 more nodes at
their initial values while it steps. An iteration with the tile's nodes held took about 0.7 s
against 0.16 s with none held (runs sharing the cores); why was not found.

## 3 Fix

Not found in this session. The macro's array went back to the schematic arrangement, far
column and far row as cells, and the tile stays on the open list. The tile itself is judged
on its extraction by its own configuration (`tile_rw` at five corners). Ways still open: start
the array from a write sequence instead of held initial values, which costs sixteen cycles of a
run that already overruns its budget, or a transient operating point that ramps the supplies
with the cells held by their wordlines.

Two smaller finds came with the attempt. The extracted tile's nets are flat (`xr0c0_q`), and
`signoff` maps a schematic probe such as `xtile.xr0c0.q` only where a deck instantiates the
drawn cell itself, so a tile nested in the array needs its flat names in the `.ic`, `.save`
and state-check lines. And the drawn cell's wiring (6.5 fF of RWL, 4.1 fF of WWL and 1.5 fF of
RBL a cell) would put 104 fF on each RWL of the tile against 9.6 fF in the schematic array,
which the replica wordline's 10 fF load no longer matches.

## 4 Writing first instead of holding the cells

Review R41 asks that only the words a bench reads before writing them be set by `.ic`, and
that a bench which writes first check its storage pairs after the write pass. Both macro
benches write every row before reading it (store_return writes rows 48 to 63, access rows 62
and 63), so on the branch tile-macro the generator set no cell by `.ic`, kept the `.ic` of
the flip-flops, and wrote a check of every written cell 100 ns after the last write's edge.
The array was the tile as drawn then (13.2 um x 5.61 um cell) in rows 48 to 63 and the far
column below it. Each row is one run at the bench's own tolerance; the first two by
`signoff sim`, the others by ngspice on copies of the decks it wrote:

| Attempt | Deck and corner | Result |
|---|---|---|
| no cell `.ic`, flip-flops held | access, ss_cold | operating point in dynamic gmin stepping (882 iterations); 32 written cells right (100 %); row 63 read as ones in all sixteen bits, because the strobe came before the buffers switched with the drawn cell's wordline wiring (review R33); 641 s against 413 s without the tile |
| no cell `.ic`, flip-flops held | store_return, tt | dynamic gmin, true gmin and source stepping failed (about 5 minutes); no run |
| `.nodeset` on every cell, flip-flops held | store_return, tt, operating point only | dynamic gmin, true gmin and source stepping failed, 445 s |
| no `.ic` at all | store_return, tt, operating point only | dynamic and true gmin stepping failed with singular matrices at tile cell nodes (`xr9c15_qb`, `xr14c12_q`), 114 s |
| supplies ramped from 0 V in 100 ns, no `.ic` | access, ss_cold | operating point at once; stop at 0.358 us, "timestep too small", cause unrecorded |
| the same with a 20 ns ramp | access, ss_cold | stop at 2.738 us, in the last read, cause unrecorded, 518 s |

Without held nodes each of the 304 symmetric cells has its metastable point as a solution, and
gmin and source stepping meet singular matrices where the cells turn bistable, which is why
holding the cells was tried first. Starting from 0 V removes the operating point but brings
the transient stops of the note on the bisection of the transient stops. The macro's array
therefore stays on the schematic arrangement, the cells of the macro benches stay set by
`.ic`, and the tile stays on the open list.
