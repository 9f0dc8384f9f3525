* bench: wake from retention to the first correct read
* ==============================================================================
* wake.sp -- data through sleep and wake, header swap, first read
* ==============================================================================

.include "../netlists/slice.sp"
.include "../netlists/column.sp"
.include "../netlists/rowload.sp"
.include "../netlists/ctrl.sp"

* supplies through their source resistance
Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* clock, 4 MHz, rising edges at k * 250 ns
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk 2k

* reset released before edge 1
Vrst   rst_src   0 pwl(0 0 150n 0 152n {vdd})
Rrst   rst_src   rst_n 2k

* writes, sleep at edge 8, wake at edge 11, reads, sleep again at edge 20
.include "slice_wake_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5 din0 dout0 ready vdd vret 0
+ vddp vddm vddpc vddmc pistil_slice

* column supply ammeters
Vcol_p vddp vddpc 0
Vcol_m vddm vddmc 0

* output loads
Cdout0 dout0 0 10f
Cready ready 0 10f

* data, inverse checkerboard
.include "../netlists/slice_ic.inc"

.save v(clk) v(vdd) v(sleep) v(ready) v(dout0) v(vddm) v(vddp)
.save v(xmac.xhdr.gate_act) v(xmac.actb) v(xmac.perb) v(xmac.outen) v(xmac.idle)
.save v(xmac.sat) v(xmac.trim0) v(xmac.trim1) v(xmac.trim2) v(xmac.cal)
.save v(xmac.wwl21) v(xmac.wwl44) v(xmac.wwl50) v(xmac.rwl50) v(xmac.strobe) v(xmac.q0)
.include "../netlists/slice_save.inc"

.control
* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 20n 5250n

* half supply, for the edges and levels below
meas tran vdd_level find v(vdd) at=100n
let half = vdd_level / 2
set half_v = "$&half"

* sequence times, cell and read checks
.include "slice_wake_checks.inc"

* state at measurement start, before the first write
meas tran rail_vddm find v(vddm) at=$tcheck
meas tran rail_vddp find v(vddp) at=$tcheck
.include "../netlists/slice_state.inc"

* least array rail from the sleep edge to READY after the wake
let ready_wake_s = -1
meas tran ready_wake_s when v(ready)=$half_v rise=1 td=$wake_edge
meas tran vddp_at_wake find v(vddp) at=$wake_edge
if ready_wake_s > 0
  meas tran vddm_least min v(vddm) from=$sleep_edge to=$&ready_wake_s
  let vddm_min_v = vddm_least
  print vddm_min_v
else
  echo "Error: READY did not rise after the wake"
end

* trim code and saturation flag after the wake search
meas tran trim2_level find v(xmac.trim2) at=$cell_check
meas tran trim1_level find v(xmac.trim1) at=$cell_check
meas tran trim0_level find v(xmac.trim0) at=$cell_check
meas tran sat_level find v(xmac.sat) at=$cell_check
let trim_code = 4 * (trim2_level gt half) + 2 * (trim1_level gt half) + (trim0_level gt half)
let trim_saturated = sat_level gt half
print trim_code trim_saturated

* rail switching to the first correct read
* Row 50 holds 0 and DOUT shows 1 from OUTEN until the read, so only a correct
* first read makes DOUT fall before the end of its cycle. The figure is left
* out when that fall is missing or late, or when any data check failed.
let rail_switch_s = -1
let first_fall_s = -1
meas tran rail_switch_s when v(xmac.xhdr.gate_act)=$half_v fall=1 td=$wake_edge
meas tran first_fall_s when v(dout0)=$half_v fall=1 td=$outen_edge
let first_read_valid = 1
if rail_switch_s < 0 | first_fall_s < 0
  let first_read_valid = 0
  echo "Error: no rail switch or no DOUT fall after the wake"
end
if first_fall_s > $first_read_check
  let first_read_valid = 0
  echo "Error: DOUT fell after the first read's cycle"
end
if wake_errors > 0 | state_worst < 0.8
  let first_read_valid = 0
  echo "Error: a data check failed, so the first read is not counted"
end
if first_read_valid > 0.5
  let first_read_us = (first_fall_s - rail_switch_s) * 1e6
  print first_read_us
end

rusage all
.endc

.end
