* ==============================================================================
* read_column.inc -- read path around a column instance Xcol
* ==============================================================================
* The row decoder is not simulated. Each read wordline is driven by kit gates
* with the decoder's depth from the clock (two inverters and a NOR2), so the
* wordline rises no later than in the macro. The including deck places Xcol.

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

* selection, low for the row read in each cycle
* Row k is read in cycle k. Rows 0 and 2 hold 1, rows 1 and 3 hold 0.
Vsel0 sel0 0 pwl(0 0      255n 0      257n {vdd})
Vsel1 sel1 0 pwl(0 {vdd}  255n {vdd}  257n 0      505n 0      507n {vdd})
Vsel2 sel2 0 pwl(0 {vdd}  505n {vdd}  507n 0      755n 0      757n {vdd})
Vsel3 sel3 0 pwl(0 {vdd}  755n {vdd}  757n 0      1005n 0     1007n {vdd})

* wordline drivers, the decoder's depth from the clock
Xwd_a clk_a clki vdd 0 sg13g2_inv_1
Xwd_b clk_b clk_a vdd 0 sg13g2_inv_2
Xrw0  rwl0 clk_b sel0 vdd 0 sg13g2_nor2_2
Xrw1  rwl1 clk_b sel1 vdd 0 sg13g2_nor2_2
Xrw2  rwl2 clk_b sel2 vdd 0 sg13g2_nor2_2
Xrw3  rwl3 clk_b sel3 vdd 0 sg13g2_nor2_2

* wordline loads of the other fifteen columns and their wiring
Xl0 0 rwl0 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl1 0 rwl1 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl2 0 rwl2 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl3 0 rwl3 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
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
.include "../netlists/column_save.inc"
