* bench: active power at 4 MHz, alternating reads and writes
* ==============================================================================
* power.sp -- supply energy over eight cycles
* ==============================================================================

.include "../netlists/slice.sp"
.include "../netlists/column.sp"
.include "../netlists/rowload.sp"
.include "../netlists/ctrl.sp"

* tighter tolerance than the other benches
* At reltol 5e-4 the run at tt stopped with "timestep too small" at 3.143 us
* (note on tolerance and solver).
.options reltol=1e-4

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
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 2k

* writes and reads in turn on rows 48 to 51
.include "slice_power_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5 din0 dout0 ready vdd vret 0
+ vddp vddm vddpc vddmc pistil_slice

* column supply ammeters
Vcol_p vddp vddpc 0
Vcol_m vddm vddmc 0

* output loads
Cdout0 dout0 0 10f
Cready ready 0 10f

.include "../netlists/slice_ic.inc"


.save v(clk) v(ready) v(dout0) v(vddm) v(vddp) v(vdd) v(vret)
.save i(vdd_src) i(vret_src) i(vcol_p) i(vcol_m)
.include "../netlists/slice_save.inc"

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 20n 4250n

* state at measurement start, edge 9
set tcheck = 2240n
meas tran rail_vddm find v(vddm) at=2240n
meas tran rail_vddp find v(vddp) at=2240n
.include "../netlists/slice_state.inc"

* energy over edges 9 to 17
let supply_w = -(v(vdd) * i(vdd_src) + v(vret) * i(vret_src))
let column_w = v(vddp) * i(vcol_p) + v(vddm) * i(vcol_m)
meas tran supply_j integ supply_w from=2250n to=4250n
meas tran column_j integ column_w from=2250n to=4250n
let active_uw = (supply_j + 15 * column_j) / 2e-6 * 1e6
let column_share_uw = 16 * column_j / 2e-6 * 1e6
echo "active_uw is one simulated column scaled by sixteen, plus the simulated periphery"
print column_share_uw
print active_uw

* read data
meas tran vdd_level find v(vdd) at=2240n
let half_rail = vdd_level / 2
.include "slice_power_checks.inc"
rusage all
.endc

.end
