* bench: read margin after the trim search, one mismatch sample
* ==============================================================================
* read_margin.sp -- column, replica and read buffer around the trim
* ==============================================================================

.include "../netlists/column4.sp"

* tighter tolerance than the other benches, and a step of at most 1 ns
* At reltol 5e-4, 21 of 150 runs stopped with "timestep too small" at a cell
* node (note on the read-margin time-step stops), and at 1e-4 one in 30 still
* did at ss_cold and sf_cold. With the step held to 1 ns the same sample runs
* through.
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
* of the replica with CAL high and the compare flip-flop read at its end, then
* one more cycle at the final code that sets SAT. Each cycle prints the
* reference and the midpoint of the replica's levels at the capture instant,
* and the compare flip-flop's input there and its output where the logic
* reads it, 1 ns before the next rising edge.

alter vcal dc = 0
set code = 0
let reference_error_mv = 0
foreach weight 4 2 1 0
  let trial = $code + $weight
  set trial_s = "$&trial"
  let level2 = supply * (1 - floor(trial / 4))
  let level1 = supply * (1 - floor((trial % 4) / 2))
  let level0 = supply * (1 - (trial % 2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  tran 5n 250n 0 1n

  * levels at the capture instant, where the compare flip-flop closes
  meas tran search_strobe_s when v(strobe)=$half_volts rise=1 td=125n
  meas tran replica_high find v(xrep.rbl) at=124n
  meas tran replica_low find v(xrep.rbl) when v(strobe)=$half_volts rise=1 td=125n
  meas tran reference find v(xrep.mid) when v(strobe)=$half_volts rise=1 td=125n
  meas tran compare_in find v(xrep.rbuf) when v(strobe)=$half_volts rise=1 td=125n
  meas tran cmp_level find v(cmp) at=249n
  let reference_mv = 1000 * reference
  let midpoint_mv = 500 * (replica_high + replica_low)
  let error_mv = reference_mv - midpoint_mv
  let compare_in_mv = 1000 * compare_in
  let compare_out_mv = 1000 * cmp_level
  echo "search at code $trial_s"
  print reference_mv midpoint_mv error_mv compare_in_mv compare_out_mv
  if abs(error_mv) > abs(reference_error_mv)
    let reference_error_mv = error_mv
  end
  if search_strobe_s > 245n
    echo "Error: the compare flip-flop closes after it is read at code $trial_s"
  end

  * the fourth cycle repeats the final code, as the logic's last comparison
  if $weight > 0
    if cmp_level > half_supply
      set code = $trial_s
    end
  else
    let sat = 0
    if ($code = 7) & (cmp_level > half_supply)
      let sat = 1
    end
    if ($code = 0) & (cmp_level < half_supply)
      let sat = 1
    end
    set final_reference_volts = "$&reference"
  end
end
let trim_code = $code
let reference_error_abs_mv = abs(reference_error_mv)
print trim_code sat reference_error_mv reference_error_abs_mv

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

* the codes one in from each end, for the range left around the reference
alter vt2 dc = $supply_volts
alter vt1 dc = $supply_volts
alter vt0 dc = 0
dc vforce 0 $supply_volts 2m
meas dc trip_code1 find v(rbl) when v(rout)=$half_volts fall=1
set trip_code1_volts = "$&trip_code1"
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = $supply_volts
dc vforce 0 $supply_volts 2m
meas dc trip_code6 find v(rbl) when v(rout)=$half_volts fall=1
set trip_code6_volts = "$&trip_code6"

alter rforce = 1e15

* ------------------------------------------------------------------------------
* Reads at the searched code
* ------------------------------------------------------------------------------
* Rows 0 to 3 in cycles 0 to 3. Each level is RBL where the strobe closes
* the output flip-flop, in the evaluate half of its own cycle.

alter vt2 dc = $level2_volts
alter vt1 dc = $level1_volts
alter vt0 dc = $level0_volts
tran 5n 1000n 0 1n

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

* strobe delay from the falling clock edge, for the access budget, and the
* strobe against the discharge of this sample's cell to 0.1 V
let strobe_ns = 1e9 * (strobe1_s - 376n)
meas tran rwl1_s when v(rwl1)=$half_volts rise=1 td=375n
meas tran discharged1_s when v(rbl)=0.1 fall=1 td=375n
let discharge_ns = 1e9 * (discharged1_s - rwl1_s)
let strobe_after_rwl_ns = 1e9 * (strobe1_s - rwl1_s)
let strobe_slack_ns = 1e9 * (strobe1_s - discharged1_s)
print strobe_ns discharge_ns strobe_after_rwl_ns strobe_slack_ns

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

let range_top_spare_mv = 1000 * ($trip_code1_volts - $final_reference_volts)
let range_bottom_spare_mv = 1000 * ($final_reference_volts - $trip_code6_volts)
print range_top_spare_mv range_bottom_spare_mv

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
