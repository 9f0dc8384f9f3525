* bench: retention leakage after an all-ones read
* ==============================================================================
* sleep.sp -- macro leakage on the retention rail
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

* clock, 4 MHz, stopped low after edge 12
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
.save i(vdd_src) i(vret_src) i(vcol_p) i(vcol_m)
.include "../netlists/slice_save.inc"

.control
set num_threads=1
tran 20n 12000n

* state at measurement start, the last read before sleep
set tcheck = 1990n
meas tran rail_vddm find v(vddm) at=1990n
meas tran rail_vddp find v(vddp) at=1990n
.include "../netlists/slice_state.inc"

* DOUT high when sleep was asked, low in sleep
meas tran dout_before_sleep find v(dout0) at=1990n
meas tran dout_in_sleep find v(dout0) at=11000n

* leakage, averaged once the rails have settled
meas tran supply_a  avg i(vdd_src)  from=10000n to=12000n
meas tran retain_a  avg i(vret_src) from=10000n to=12000n
meas tran column_ma avg i(vcol_m)   from=10000n to=12000n
meas tran column_pa avg i(vcol_p)   from=10000n to=12000n
meas tran vddm_sleep find v(vddm) at=12000n
meas tran vddp_sleep find v(vddp) at=12000n
let total_ua  = -(supply_a + retain_a) * 1e6
let column_ua = (column_ma + column_pa) * 1e6
let leakage_ua = total_ua + 15 * column_ua
let cell_leak_pa = column_ma * 1e12 / 64
print total_ua column_ua cell_leak_pa
echo "leakage_ua is one simulated column scaled by sixteen, plus the simulated decoder, drivers, replica and header"
print leakage_ua
.endc

.end
