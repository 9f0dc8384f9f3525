# The whole-circuit runs simulate the far row and the far column

## 1 Failure

With the 16 x 16 tile and the far column below it as transistor cells (304 cells, about
5,800 transistors in the macro) a store-and-return run at tt had used 40 CPU minutes
without finishing, against the plan's 15 minutes. The kit's PSP transistors cost about
20 us each per Newton iteration, and the macro needs about 150 time points a cycle
because every block switches at each clock edge.

## 2 Fix

The macro's array holds the far column (all 64 rows) and the far row (row 63, all 16
columns) as cells, 79 in all, and every other cell as single wide transistors per column
and per row that keep the junction capacitance, gate load and leakage at their real bias.
This is the simulation scope the specification asks for: the critical row and one 64-cell
column, with the other cells as transistor loads. The store-and-return and access benches
check every DOUT bit whose cell is simulated: bit 15 at each address and all sixteen bits
at row 63.

The tile stays a cell of its own (`cells/tile16.sp`), for its own configuration once it is
drawn; the plan's simulated array, the drawn tile beside the far column, returns to the
macro runs then. The measured CPU time of each bench is in the README.
