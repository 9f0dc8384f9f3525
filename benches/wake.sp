* bench: wake from retention to the first correct read
* ==============================================================================
* wake.sp -- header swap, trim search, first read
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

* SLEEP held through reset, so the macro sleeps by edge 3; it falls after edge 6
Vrst   rst_src   0 pwl(0 0 150n 0 152n {vdd})
Rrst   rst_src   rst_n 2k
Vsleep sleep_src 0 pwl(0 {vdd} 1505n {vdd} 1507n 0)
Rsleep sleep_src sleep 2k

* a write of 0 and a read of row 50 in every wake cycle, then reads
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


.save v(clk) v(vdd) v(ready) v(dout0) v(vddm) v(vddp) v(xmac.xhdr.gate_act) v(xmac.sat)
.include "../netlists/slice_save.inc"

.control
set num_threads=1
tran 20n 5000n

* state at measurement start, before the header swap
set tcheck = 1990n
meas tran rail_vddm find v(vddm) at=1990n
meas tran rail_vddp find v(vddp) at=1990n
.include "../netlists/slice_state.inc"

* half supply, for the edges below
meas tran vdd_level find v(vdd) at=100n
let half = vdd_level / 2
set half_v = "$&half"

* least array rail from sleep to READY
meas tran ready_s when v(ready)=$half_v rise=1
meas tran vddm_min_v min v(vddm) from=1990n to=3300n

* rail switching to the first correct read; row 50 holds 1, so DOUT rises
* only if no wake-time write went through
meas tran first_read_s trig v(xmac.xhdr.gate_act) val=$half_v fall=1 targ v(dout0) val=$half_v rise=1
let first_read_us = first_read_s * 1e6
print first_read_us
meas tran trim_saturated find v(xmac.sat) at=4000n
.endc

.end
