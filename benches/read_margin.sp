* bench: read margin after the trim search, one mismatch sample
* ==============================================================================
* read_margin.sp -- column, replica and read buffer around the trim
* ==============================================================================

.include "../netlists/column4.sp"

* tighter tolerance than the other benches
* At reltol 5e-4, 21 of 150 runs stopped with "timestep too small" at a cell
* node (note on the read-margin time-step stops).
.options reltol=1e-4

* one column: four real cells, the other sixty as loads
Xcol rwl0 rwl1 rwl2 rwl3 wbl wblb rbl vgc vdd vdd 0 column4

.include "read_column.inc"

* trip point switch
* Open in every transient. Closed, it forces RBL from a swept source, so the
* DC sweep gives the threshold of this sample's own buffer.
Rforce rbl rbl_force 1e15
Vforce rbl_force 0 0

.csparam supply      = {vdd}
.csparam half_supply = {vdd/2}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell can start flipped. An operating
* point that fails must stop the run instead.
optran 1 1 1 0 10u 0

set supply_volts = "$&supply"
set half_volts   = "$&half_supply"

* ------------------------------------------------------------------------------
* Trim search
* ------------------------------------------------------------------------------
* As the control logic runs it: three trial codes from the MSB, each one cycle
* of the replica with CAL high and the compare flip-flop read at its end.

alter vcal dc = 0
set code = 0
foreach weight 4 2 1
  let trial = $code + $weight
  set trial_s = "$&trial"
  let level2 = supply * (1 - floor(trial / 4))
  let level1 = supply * (1 - floor((trial % 4) / 2))
  let level0 = supply * (1 - (trial % 2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  tran 5n 250n

  meas tran search_strobe_s when v(strobe)=$half_volts rise=1 td=125n
  meas tran reference find v(xrep.mid) when v(strobe)=$half_volts rise=1 td=125n
  meas tran cmp_level find v(cmp) at=245n
  let reference_mv = 1000 * reference
  echo "search at code $trial_s"
  print reference_mv
  if search_strobe_s > 245n
    echo "Error: the compare flip-flop closes after it is read at code $trial_s"
  end
  if cmp_level > half_supply
    set code = $trial_s
  end
end
let trim_code = $code
print trim_code

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* DC sweeps of RBL through the closed switch, at the searched code and at the
* reset code 4. The levels are kept as strings, because each sweep starts a
* new plot.

alter vcal dc = $&supply
alter rforce = 1

let applied = $code
let level2 = supply * (1 - floor(applied / 4))
let level1 = supply * (1 - floor((applied % 4) / 2))
let level0 = supply * (1 - (applied % 2))
set level2_volts = "$&level2"
set level1_volts = "$&level1"
set level0_volts = "$&level0"
alter vt2 dc = $level2_volts
alter vt1 dc = $level1_volts
alter vt0 dc = $level0_volts
dc vforce 0 $supply_volts 2m
meas dc trip find v(rbl) when v(rout)=$half_volts fall=1
set trip_volts = "$&trip"

alter vt2 dc = 0
alter vt1 dc = $supply_volts
alter vt0 dc = $supply_volts
dc vforce 0 $supply_volts 2m
meas dc reset_trip find v(rbl) when v(rout)=$half_volts fall=1
set reset_trip_volts = "$&reset_trip"

alter rforce = 1e15

* ------------------------------------------------------------------------------
* Reads at the searched code
* ------------------------------------------------------------------------------
* Rows 0 to 3 in cycles 0 to 3. Each level is RBL where the strobe closes
* the output flip-flop, in the evaluate half of its own cycle.

alter vt2 dc = $level2_volts
alter vt1 dc = $level1_volts
alter vt0 dc = $level0_volts
tran 5n 1000n

* state at measurement start, before the first evaluate half
set tcheck = 120n
meas tran rail_vddm find v(vdd) at=120n
let rail_vddp = rail_vddm
.include "../netlists/column_state.inc"

meas tran strobe0_s when v(strobe)=$half_volts rise=1 td=125n
meas tran strobe1_s when v(strobe)=$half_volts rise=1 td=375n
meas tran strobe2_s when v(strobe)=$half_volts rise=1 td=625n
meas tran strobe3_s when v(strobe)=$half_volts rise=1 td=875n
meas tran high0 find v(rbl) when v(strobe)=$half_volts rise=1 td=125n
meas tran low1  find v(rbl) when v(strobe)=$half_volts rise=1 td=375n
meas tran high2 find v(rbl) when v(strobe)=$half_volts rise=1 td=625n
meas tran low3  find v(rbl) when v(strobe)=$half_volts rise=1 td=875n
meas tran q0 find v(q) at=245n
meas tran q1 find v(q) at=495n
meas tran q2 find v(q) at=745n
meas tran q3 find v(q) at=995n

* strobe delay from the falling clock edge, for the access budget
let strobe_ns = 1e9 * (strobe1_s - 376n)
print strobe_ns

let late_strobes = (strobe0_s gt 250n) + (strobe1_s gt 500n) + (strobe2_s gt 750n) + (strobe3_s gt 1000n)
if late_strobes > 0
  echo "Error: a strobe falls outside the evaluate half of its read"
end
let read_errors = (q0 gt half_supply) + (q1 lt half_supply) + (q2 gt half_supply) + (q3 lt half_supply)
print read_errors
if read_errors > 0
  echo "Error: the output flip-flop reads a row wrong at the searched code"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The worst levels and the margins are taken from read_levels.txt by the
* read-margin script. The untrimmed margin sets the reset code's trip against
* the same levels, because the code moves the levels at capture by under 1 mV
* (code 0 against code 4, at tt and ss_cold), and a second read transient
* would cost a third of the run.

let trip_mv = 1000 * $trip_volts
let untrimmed_trip_mv = 1000 * $reset_trip_volts
print trip_mv untrimmed_trip_mv

echo "trip       $trip_volts"       >  read_levels.txt
echo "reset_trip $reset_trip_volts" >> read_levels.txt
echo "high       $&high0"           >> read_levels.txt
echo "high       $&high2"           >> read_levels.txt
echo "low        $&low1"            >> read_levels.txt
echo "low        $&low3"            >> read_levels.txt

rusage all
.endc

.end
