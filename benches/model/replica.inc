* ==============================================================================
* replica.inc -- replica detector level and midpoint reference
* ==============================================================================
* The decoder's read path drives one selected wordline. Two read cycles of
* the replica on the macro's read clock, with the trim at the reset code and
* CAL low, then one search cycle with CAL high. One output flip-flop takes 1
* and then 0 and drives DOUT through the kit NOR2, and fifteen more load the
* strobe.

* The detector level is read off the falling replica bitline, so the run
* keeps reltol 1e-4 and a step of at most 1 ns. With the configuration's
* 5e-4 and a 5 ns step it came out 7 mV higher at tt and 10 mV at ss_cold.
.options reltol=1e-4

Vdd_src vdd_src 0 {vdd}
Rdd     vdd_src vdd 1

* clock, 4 MHz, high first
Vclk clk_src 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
Rclk clk_src clk 2k

* read clock, as in the macro with a read in every cycle
Xclk_b clki clk  vdd 0 sg13g2_buf_2
Xclk_i clkb clki vdd 0 sg13g2_inv_1
Xrclk  rclk clkb en vdd 0 sg13g2_nand2_1
Ven    en   0 {vdd}

* precharge driver and the gates of sixteen column precharge devices
Xpre_b preb rclk vdd 0 sg13g2_inv_4
Xpl    vdd  preb vdd vdd sg13_lv_pmos w=32u l=0.13u as=9.6p ad=9.6p ps=64.6u pd=64.6u

* reset trim code 4 and CAL through kit inverters, CAL raised for cycle 3
Vt0  t0_b  0 {vdd}
Vt1  t1_b  0 {vdd}
Vt2  t2_b  0 0
Xt0  trim0 t0_b  vdd 0 sg13g2_inv_1
Xt1  trim1 t1_b  vdd 0 sg13g2_inv_1
Xt2  trim2 t2_b  vdd 0 sg13g2_inv_1
Vcal cal_b 0 pwl(0 {vdd} 510n {vdd} 512n 0)
Xcal cal   cal_b vdd 0 sg13g2_inv_1

Xrep cal rclk trim0 trim1 trim2 strobe cmp vdd 0 replica

* decoder read path for one selected row, device for device as in the
* read-margin bench, so the clock buffer carries its load
Vlo1  lo1   0 {vdd}
Xrcp1 rcx   0    vdd vdd sg13_lv_pmos w=14u l=0.18u as=4.2p ad=4.2p ps=28.6u pd=28.6u
Xrcp2 rclkd clki rcx vdd sg13_lv_pmos w=14u l=0.18u as=4.2p ad=4.2p ps=28.6u pd=28.6u
Xrcn1 rclkd clki 0   0   sg13_lv_nmos w=8u  l=0.25u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xrcq  vdd   rclkd vdd vdd sg13_lv_pmos w=48u l=0.18u as=14.4p ad=14.4p ps=98.4u pd=98.4u
Xrcqn 0     rclkd 0   0   sg13_lv_nmos w=12u l=0.25u as=3.6p ad=3.6p ps=26.4u pd=26.4u
Xrlp1  rlb1 rclkd vdd  vdd sg13_lv_pmos w=12u  l=0.18u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u
Xrlh1  rlb1 lo1   vdd  vdd sg13_lv_pmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u  pd=1.2u
Xrln1a rlb1 rclkd rlx1 0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrln1b rlx1 lo1   0    0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xgp0 grp0 0 vdd vdd sg13_lv_pmos w=4u l=0.18u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xrp1 rwl1 rlb1 grp0 vdd sg13_lv_pmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrn1 rwl1 rlb1 0    0   sg13_lv_nmos w=4u   l=0.25u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u

* wordline load: sixteen read ports, the keepers and the wiring
Xl1 0   rwl1 0   0   sg13_lv_nmos w=16u   l=0.25u as=4.8p   ad=4.8p   ps=41.6u pd=41.6u
Xk1 vdd rwl1 vdd vdd sg13_lv_pmos w=2.4u  l=0.25u as=0.72p  ad=0.72p  ps=14.4u pd=14.4u
Cl1 rwl1 0 9.6f

* output flip-flop: data 1 in cycle 1, 0 in cycle 2
Vd    d 0 pwl(0 {vdd} 260n {vdd} 262n 0)
Xol   d strobe q vdd 0 outlatch
Voutenb outenb 0 0
Xdo   dout q outenb vdd 0 sg13g2_nor2_1
Cdout dout 0 10f

* strobe load of the other fifteen output flip-flops
Xsl1  0 strobe sq1  vdd 0 outlatch
Xsl2  0 strobe sq2  vdd 0 outlatch
Xsl3  0 strobe sq3  vdd 0 outlatch
Xsl4  0 strobe sq4  vdd 0 outlatch
Xsl5  0 strobe sq5  vdd 0 outlatch
Xsl6  0 strobe sq6  vdd 0 outlatch
Xsl7  0 strobe sq7  vdd 0 outlatch
Xsl8  0 strobe sq8  vdd 0 outlatch
Xsl9  0 strobe sq9  vdd 0 outlatch
Xsl10 0 strobe sq10 vdd 0 outlatch
Xsl11 0 strobe sq11 vdd 0 outlatch
Xsl12 0 strobe sq12 vdd 0 outlatch
Xsl13 0 strobe sq13 vdd 0 outlatch
Xsl14 0 strobe sq14 vdd 0 outlatch
Xsl15 0 strobe sq15 vdd 0 outlatch

.ic v(xol.m)={vdd * 0} v(xol.mb)={vdd * 1}
.ic v(q)={vdd * 0} v(xol.sb)={vdd * 1}
.ic v(xrep.xcmp.m)={vdd * 0} v(xrep.xcmp.mb)={vdd * 1}
.ic v(cmp)={vdd * 0} v(xrep.xcmp.sb)={vdd * 1}

.save v(rwl1) v(clk) v(strobe) v(dout) v(q) v(xrep.rwl) v(xrep.rbl) v(xrep.det) v(xrep.mid)

.csparam half_supply = {vdd/2}

.control
set num_threads=1
optran 1 1 1 0 10u 0
set half_volts = "$&half_supply"

tran 5n 750n 0 1n

* detector level in the second cycle
meas tran detect_level find v(xrep.rbl) when v(xrep.det)=$half_volts rise=2
meas tran replica_high find v(xrep.rbl) at=370n
let detect_mv = 1000 * detect_level
let replica_high_mv = 1000 * replica_high

* midpoint reference at the capture of the search cycle
meas tran reference find v(xrep.mid) when v(strobe)=$half_volts rise=3
let ref_mv = 1000 * reference
print detect_mv replica_high_mv ref_mv
rusage all
.endc
