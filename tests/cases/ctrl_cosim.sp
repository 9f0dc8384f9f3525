* test: ctrl wake, trim search and sleep through d_cosim at tt
* ==============================================================================
* ctrl_cosim.sp -- pistil_ctrl co-simulation smoke test
* ==============================================================================

.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/netlists/ctrl.sp"

.param vdd       = 0.60
.param threshold = 5
.temp 27
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, 4 MHz with the first rising edge at 251 ns
Vclk clk 0 pulse(0 {vdd} 250n 2n 2n 123n 250n)

* reset released mid cycle, sleep between the two wakes
Vrst   rst_n 0 pwl(0 0 400n 0 402n {vdd})
Vsleep sleep 0 pwl(0 0 2600n 0 2602n {vdd} 3350n {vdd} 3352n 0)

* bench comparator, high while the code is below the threshold
* The RC keeps the comparison from switching in zero time.
Bcmp cmp_raw 0 V = (4*(v(t2) > vdd/2) + 2*(v(t1) > vdd/2) + (v(t0) > vdd/2) < threshold) ? vdd : 0
Rcmp cmp_raw cmp 1k
Ccmp cmp     0   1p

Xctrl clk rst_n sleep cmp t0 t1 t2 cal actb retb perb ready outen sat vdd vss ctrl

* pin loads
Ct0    t0    0 10f
Ct1    t1    0 10f
Ct2    t2    0 10f
Ccal   cal   0 10f
Cactb  actb  0 10f
Cretb  retb  0 10f
Cperb  perb  0 10f
Cready ready 0 10f
Couten outen 0 10f
Csat   sat   0 10f

.control
set num_threads=1
save clk rst_n sleep cmp t0 t1 t2 cal actb retb perb ready outen sat
tran 0.5n 5300n
linearize
wrdata ctrl_cosim.txt clk rst_n sleep cmp t0 t1 t2 cal actb retb perb ready outen sat
.endc

.end
