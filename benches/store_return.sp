* bench: store and return on the whole circuit at 4 MHz
* ==============================================================================
* store_return.sp -- start-up, checkerboard, march element, inverse
* ==============================================================================

.include "../netlists/macro.sp"
.include "../netlists/array.sp"
.include "../netlists/ctrl.sp"

* tighter tolerance than the other benches
* At reltol 5e-4 the whole macro stopped with "timestep too small" at ff_hot,
* sf_cold and ss_cold (note on tolerance and solver).
.options reltol=1e-4

* supplies through their source resistance
Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* clock, 4 MHz, rising edges at k * 250 ns
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk 2k

* reset released before edge 1, no sleep; READY after edge 5
Vrst   rst_src   0 pwl(0 0 150n 0 152n {vdd})
Rrst   rst_src   rst_n 2k
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 2k

* address, write enable and data
.include "macro_store_return_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd vret 0 pistil_macro

* output loads
Cdout0  dout0  0 10f
Cdout1  dout1  0 10f
Cdout2  dout2  0 10f
Cdout3  dout3  0 10f
Cdout4  dout4  0 10f
Cdout5  dout5  0 10f
Cdout6  dout6  0 10f
Cdout7  dout7  0 10f
Cdout8  dout8  0 10f
Cdout9  dout9  0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f
Cready  ready  0 10f

* initial data, inverse checkerboard
.include "../netlists/macro_ic.inc"


.save v(clk) v(ready) v(vdd) v(xmac.vddm) v(xmac.vddp) v(xmac.sat)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.include "../netlists/macro_save.inc"

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 20n 17750n

* start-up
meas tran trim_saturated find v(xmac.sat) at=1700n

* state at measurement start, the rising edge of the first write
set tcheck = 1740n
meas tran rail_vddm find v(xmac.vddm) at=1740n
meas tran rail_vddp find v(xmac.vddp) at=1740n
.include "../netlists/macro_state.inc"

* read data
meas tran vdd_level find v(vdd) at=1740n
let half_rail = vdd_level / 2
.include "macro_store_return_checks.inc"
rusage all
.endc

.end
