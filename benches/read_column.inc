* ==============================================================================
* read_column.inc -- read path around a column instance Xcol
* ==============================================================================
* The row decoder's read path for four rows is copied into the bench, so the
* wordlines and the replica keep the macro's timing. The including deck
* places Xcol.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd_src vdd_src 0 {vdd}
Rdd     vdd_src vdd 1

* clock, 4 MHz, rising edges at k * 250 ns
* It starts high, so the operating point is taken with RBL precharged and the
* replica's reference reset instead of in the middle of an evaluate phase.
Vclk clk_src 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
Rclk clk_src clk 2k

* read clock and precharge, as in the macro with a read in every cycle
Xclk_b clki clk  vdd 0 sg13g2_buf_2
Xclk_i clkb clki vdd 0 sg13g2_inv_1
Xrclk  rclk clkb en vdd 0 sg13g2_nand2_1
Xpre_b preb rclk vdd 0 sg13g2_inv_4
Ven    en   0 {vdd}

* ------------------------------------------------------------------------------
* Trim code and CAL
* ------------------------------------------------------------------------------
* Driven as the control logic drives them, through kit inverters. The sources
* are the inverted bits, so they start at the reset code 4 with CAL low.

Vt0  t0_b  0 {vdd}
Vt1  t1_b  0 {vdd}
Vt2  t2_b  0 0
Xt0  trim0 t0_b  vdd 0 sg13g2_inv_1
Xt1  trim1 t1_b  vdd 0 sg13g2_inv_1
Xt2  trim2 t2_b  vdd 0 sg13g2_inv_1
Vcal cal_b 0     {vdd}
Xcal cal   cal_b vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------------------
* The row decoder's read path for rows 0 to 3, device for device: the read
* clock stage, the clocked low lines and the line drivers on their group
* switch. The other four low lines of the group load the read clock as gates.
* The wordlines then rise when the macro's do, and the replica is timed
* against them.

* low predecode, high for the row read in each cycle
* Row k is read in cycle k. Rows 0 and 2 hold 1, rows 1 and 3 hold 0. Each
* changes 10 ns after the rising edge, as the address flip-flops deliver it.
Vlo0 lo0 0 pwl(0 {vdd}  260n {vdd}  262n 0)
Vlo1 lo1 0 pwl(0 0      260n 0      262n {vdd}  510n {vdd}  512n 0)
Vlo2 lo2 0 pwl(0 0      510n 0      512n {vdd}  760n {vdd}  762n 0)
Vlo3 lo3 0 pwl(0 0      760n 0      762n {vdd}  1010n {vdd} 1012n 0)

* read clock, port enabled
Xrcp1 rcx   0    vdd vdd sg13_lv_pmos w=14u l=0.18u as=4.2p ad=4.2p ps=28.6u pd=28.6u
Xrcp2 rclkd clki rcx vdd sg13_lv_pmos w=14u l=0.18u as=4.2p ad=4.2p ps=28.6u pd=28.6u
Xrcn1 rclkd clki 0   0   sg13_lv_nmos w=8u  l=0.25u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xrcq  vdd   rclkd vdd vdd sg13_lv_pmos w=48u l=0.18u as=14.4p ad=14.4p ps=98.4u pd=98.4u
Xrcqn 0     rclkd 0   0   sg13_lv_nmos w=12u l=0.25u as=3.6p ad=3.6p ps=26.4u pd=26.4u

* clocked low lines
Xrlp0  rlb0 rclkd vdd  vdd sg13_lv_pmos w=12u  l=0.18u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u
Xrlh0  rlb0 lo0   vdd  vdd sg13_lv_pmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u  pd=1.2u
Xrln0a rlb0 rclkd rlx0 0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrln0b rlx0 lo0   0    0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrlp1  rlb1 rclkd vdd  vdd sg13_lv_pmos w=12u  l=0.18u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u
Xrlh1  rlb1 lo1   vdd  vdd sg13_lv_pmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u  pd=1.2u
Xrln1a rlb1 rclkd rlx1 0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrln1b rlx1 lo1   0    0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrlp2  rlb2 rclkd vdd  vdd sg13_lv_pmos w=12u  l=0.18u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u
Xrlh2  rlb2 lo2   vdd  vdd sg13_lv_pmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u  pd=1.2u
Xrln2a rlb2 rclkd rlx2 0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrln2b rlx2 lo2   0    0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrlp3  rlb3 rclkd vdd  vdd sg13_lv_pmos w=12u  l=0.18u as=3.6p  ad=3.6p  ps=24.6u pd=24.6u
Xrlh3  rlb3 lo3   vdd  vdd sg13_lv_pmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u  pd=1.2u
Xrln3a rlb3 rclkd rlx3 0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u
Xrln3b rlx3 lo3   0    0   sg13_lv_nmos w=3u   l=0.25u as=0.9p  ad=0.9p  ps=6.6u  pd=6.6u

* group switch, selected
Xgp0 grp0 0 vdd vdd sg13_lv_pmos w=4u l=0.18u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* line drivers
Xrp0 rwl0 rlb0 grp0 vdd sg13_lv_pmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrn0 rwl0 rlb0 0    0   sg13_lv_nmos w=4u   l=0.25u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u
Xrp1 rwl1 rlb1 grp0 vdd sg13_lv_pmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrn1 rwl1 rlb1 0    0   sg13_lv_nmos w=4u   l=0.25u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u
Xrp2 rwl2 rlb2 grp0 vdd sg13_lv_pmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrn2 rwl2 rlb2 0    0   sg13_lv_nmos w=4u   l=0.25u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u
Xrp3 rwl3 rlb3 grp0 vdd sg13_lv_pmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrn3 rwl3 rlb3 0    0   sg13_lv_nmos w=4u   l=0.25u as=1.2p  ad=1.2p  ps=8.6u pd=8.6u

* wordline loads of the other fifteen columns and their wiring
Xl0 0   rwl0 0   0   sg13_lv_nmos w=15u   l=0.25u as=4.5p   ad=4.5p   ps=39u   pd=39u
Xk0 vdd rwl0 vdd vdd sg13_lv_pmos w=2.25u l=0.25u as=0.675p ad=0.675p ps=13.5u pd=13.5u
Xl1 0   rwl1 0   0   sg13_lv_nmos w=15u   l=0.25u as=4.5p   ad=4.5p   ps=39u   pd=39u
Xk1 vdd rwl1 vdd vdd sg13_lv_pmos w=2.25u l=0.25u as=0.675p ad=0.675p ps=13.5u pd=13.5u
Xl2 0   rwl2 0   0   sg13_lv_nmos w=15u   l=0.25u as=4.5p   ad=4.5p   ps=39u   pd=39u
Xk2 vdd rwl2 vdd vdd sg13_lv_pmos w=2.25u l=0.25u as=0.675p ad=0.675p ps=13.5u pd=13.5u
Xl3 0   rwl3 0   0   sg13_lv_nmos w=15u   l=0.25u as=4.5p   ad=4.5p   ps=39u   pd=39u
Xk3 vdd rwl3 vdd vdd sg13_lv_pmos w=2.25u l=0.25u as=0.675p ad=0.675p ps=13.5u pd=13.5u
Cl0 rwl0 0 9.6f
Cl1 rwl1 0 9.6f
Cl2 rwl2 0 9.6f
Cl3 rwl3 0 9.6f

* ------------------------------------------------------------------------------
* Column and read path
* ------------------------------------------------------------------------------

* write bitlines parked high
Xwbl wbl  0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwbb wblb 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

Xpre preb vdd rbl vgc vdd 0 precharge
Xrb  rbl trim0 trim1 trim2 rout vdd 0 readbuf
Xol  rout strobe q vdd 0 outlatch
Xrep cal rclk trim0 trim1 trim2 strobe cmp vdd 0 replica
Cq   q 0 5f

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

* every storage pair, inverse checkerboard in the cells
.include "../netlists/column_ic.inc"

.save v(clk) v(vdd) v(rbl) v(rout) v(strobe) v(cmp) v(q) v(xrep.mid) v(xrep.rbl)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(xrep.rwl) v(xrep.rbuf)
.include "../netlists/column_save.inc"
