* bench: retention leakage after an all-ones read
* ==============================================================================
* sleep.sp -- macro leakage on the retention rail
* ==============================================================================

.include "../netlists/slice.sp"
.include "../netlists/column.sp"
.include "../netlists/rowload.sp"
.include "../netlists/ctrl_routed.sp"
.include "../netlists/ctrl_cells.sp"

* supplies through their source resistance
Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* clock, 4 MHz, stopped low after edge 12, a cycle after the sleep entry
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n 13)
Rclk clk_src clk 2k

* reset released before edge 1, sleep asked after edge 8
Vrst   rst_src   0 pwl(0 0 150n 0 152n {vdd})
Rrst   rst_src   rst_n 2k
Vsleep sleep_src 0 pwl(0 0 2005n 0 2007n {vdd})
Rsleep sleep_src sleep 2k

* reads of row 50, which holds 1, so DOUT is high when sleep is asked
.include "slice_sleep_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5 din0 dout0 ready vdd vret 0
+ vddp vddm vddpc vddmc pistil_slice

* column supply ammeters
Vcol_p vddp vddpc 0
Vcol_m vddm vddmc 0

* output loads
Cdout0 dout0 0 10f
Cready ready 0 10f

* retained data, inverse checkerboard, so each write bitline sees half ones
.include "../netlists/slice_ic.inc"


.save v(clk) v(ready) v(dout0) v(vddm) v(vddp) v(vdd) v(vret)
.save i(vdd_src) i(vret_src) i(vcol_p) i(vcol_m) i(v.xmac.xctrl.vsupply)
.include "../netlists/slice_save.inc"

.csparam retention = {vret}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0

* VDDP decays by leakage once P_per is off, about 25 us at ff_hot, and the
* column's currents follow it, so the run idles until the rails have settled.
tran 20n 50000n 0 100n

* state at measurement start, the last read before sleep
set tcheck = 1990n
meas tran rail_vddm find v(vddm) at=1990n
meas tran rail_vddp find v(vddp) at=1990n
.include "../netlists/slice_state.inc"

* DOUT high when sleep was asked, low in sleep
meas tran dout_before_sleep find v(dout0) at=1990n
meas tran dout_in_sleep find v(dout0) at=11000n

* rails at the end of sleep, and 5 us before
meas tran vddm_sleep find v(vddm) at=50000n
meas tran vddp_sleep find v(vddp) at=50000n
meas tran vddm_early find v(vddm) at=45000n
meas tran vddp_early find v(vddp) at=45000n

* rail currents, averaged over the last 5 us and the 5 us before
meas tran vdd_a         avg i(vdd_src)  from=45000n to=50000n
meas tran vret_a        avg i(vret_src) from=45000n to=50000n
meas tran column_vddp_a avg i(vcol_p)   from=45000n to=50000n
meas tran column_vddm_a avg i(vcol_m)   from=45000n to=50000n
meas tran vdd_early     avg i(vdd_src)  from=40000n to=45000n
meas tran vret_early    avg i(vret_src) from=40000n to=45000n
meas tran column_vddp_early avg i(vcol_p) from=40000n to=45000n
meas tran column_vddm_early avg i(vcol_m) from=40000n to=45000n
meas tran ctrl_a        avg i(v.xmac.xctrl.vsupply) from=45000n to=50000n

let vdd_ua         = -vdd_a * 1e6
let vret_ua        = -vret_a * 1e6
let column_vddp_ua = column_vddp_a * 1e6
let column_vddm_ua = column_vddm_a * 1e6
let cell_leak_pa   = column_vddm_a * 1e12 / 64
let ctrl_leak_ua   = ctrl_a * 1e6
print vddm_sleep vddp_sleep
print vdd_ua vret_ua column_vddp_ua column_vddm_ua cell_leak_pa
print ctrl_leak_ua

* scaling to sixteen columns
* Current that the column returns into VDDP in sleep is not credited, because
* with P_per off it flows to ground through the periphery and lowers no supply
* current.
let column_ua = column_vddm_ua
if column_vddp_ua > 0
  let column_ua = column_ua + column_vddp_ua
end
let column_early_ua = column_vddm_early * 1e6
if column_vddp_early > 0
  let column_early_ua = column_early_ua + column_vddp_early * 1e6
end
let leakage_early_ua = -(vdd_early + vret_early) * 1e6 + 15 * column_early_ua
let leakage_now_ua   = vdd_ua + vret_ua + 15 * column_ua
let leakage_drift_pct = 100 * (leakage_now_ua - leakage_early_ua) / leakage_now_ua
let rail_drift_mv = 1000 * abs(vddp_sleep - vddp_early)
if 1000 * abs(vddm_sleep - vddm_early) > rail_drift_mv
  let rail_drift_mv = 1000 * abs(vddm_sleep - vddm_early)
end
print leakage_early_ua leakage_drift_pct rail_drift_mv
echo "leakage_ua is vdd_ua plus vret_ua, which hold the simulated column, decoder, drivers, replica, header and the routed control block (ctrl_leak_ua), plus 15 times the column (column_vddm_ua, and column_vddp_ua where positive)"

* clock stopped in sleep
* The figure holds only with the clock stopped, because a running clock tree
* would spend more than the whole budget.
meas tran clk_sleep_max max v(clk) from=3500n to=50000n
let clk_sleep_mv = 1000 * clk_sleep_max
print clk_sleep_mv
if clk_sleep_mv gt 50
  echo "Error: the clock runs in sleep, no leakage_ua"
end

* The figure is given only once both rails and the average have settled, and
* only with the array on the retention rail, where the specification sets it.
let vddm_offset_mv = 1000 * (vddm_sleep - retention)
print vddm_offset_mv
if abs(vddm_offset_mv) > 20
  echo "Error: VDDM is not on the retention rail in sleep, no leakage_ua"
end
if rail_drift_mv < 0.5 & abs(leakage_drift_pct) < 1 & abs(vddm_offset_mv) <= 20 & clk_sleep_mv le 50
  let leakage_ua = leakage_now_ua
  print leakage_ua
else
  echo "Error: rails or leakage still moving at the end of sleep, no leakage_ua"
end
rusage all
.endc

.end
