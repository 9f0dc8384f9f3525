* ==============================================================================
* ctrl_stimulus.inc -- supply, clock, inputs and loads of the control benches;
* the deck that includes it places the block under test on these pins
* ==============================================================================

* supply
Vdd vdd 0 {vdd}

* clock, 4 MHz, through the pad driver's resistance
Vclk clk_src 0 pulse(0 {vdd} 249n 2n 2n 123n 250n)
Rclk clk_src clk 2k

* Sources below are printed by tools/gen_ctrl_gates.py --expect,
* and the test of the generator compares them with this file.
* inputs, changing at the falling clock edge, rising edge k at 250 * (k + 1) ns
Vrst_n  rst_n_src 0 pwl(0 0 375n 0 377n {vdd})
Rrst_n  rst_n_src rst_n 2k
Vsleep  sleep_src 0 pwl(0 0 1875n 0 1877n {vdd} 2875n {vdd} 2877n 0)
Rsleep  sleep_src sleep 2k
Vcmp    cmp_src 0 pwl(0 0 875n 0 877n {vdd} 1375n {vdd} 1377n 0 3625n 0 3627n {vdd} 4625n {vdd} 4627n 0)
Rcmp    cmp_src cmp 2k

* output loads, 10 fF a pin
Ctrim0 trim0 0 10f
Ctrim1 trim1 0 10f
Ctrim2 trim2 0 10f
Ccal   cal   0 10f
Cactb  actb  0 10f
Cretb  retb  0 10f
Cperb  perb  0 10f
Cready ready 0 10f
Couten outen 0 10f
Csat   sat   0 10f

.save v(clk) v(vdd) v(trim0) v(trim1) v(trim2) v(cal) v(actb) v(retb) v(perb) v(ready) v(outen) v(sat)

