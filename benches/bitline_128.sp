* bench: reads on a 128-cell read bitline
* ==============================================================================
* bitline_128.sp -- four cells read on a column twice the macro's
* ==============================================================================
* The trim stays at its reset code.

.include "../netlists/column128.sp"

* one column: four real cells, the other 124 as loads
Xcol rwl0 rwl1 rwl2 rwl3 wbl wblb rbl vgc vdd vdd 0 column128

.include "read_column.inc"

.csparam half_supply = {vdd/2}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell can start flipped. An operating
* point that fails must stop the run instead.
optran 1 1 1 0 10u 0
set half_volts = "$&half_supply"
tran 5n 1000n

* state at measurement start, before the first evaluate half
set tcheck = 120n
meas tran rail_vddm find v(vdd) at=120n
let rail_vddp = rail_vddm
.include "../netlists/column_state.inc"

* rows 0 and 2 hold 1, rows 1 and 3 hold 0
meas tran q0 find v(q) at=245n
meas tran q1 find v(q) at=495n
meas tran q2 find v(q) at=745n
meas tran q3 find v(q) at=995n
meas tran high0 find v(rbl) when v(strobe)=$half_volts rise=1 td=125n
meas tran low1  find v(rbl) when v(strobe)=$half_volts rise=1 td=375n
let bit_errors = (q0 gt half_supply) + (q1 lt half_supply) + (q2 gt half_supply) + (q3 lt half_supply)
print bit_errors

rusage all
.endc

.end
