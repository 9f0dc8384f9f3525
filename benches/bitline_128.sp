* bench: reads on a 128-cell read bitline
* ==============================================================================
* bitline_128.sp -- four cells read on a column twice the macro's
* ==============================================================================
* The row decoder is not simulated. Each read wordline is driven by kit gates
* with the decoder's depth from the clock, as in the read-margin bench, and
* the trim stays at its reset code.

.include "../netlists/column128.sp"

* supplies through their source resistance
Vdd_src vdd_src 0 {vdd}
Rdd     vdd_src vdd 1

* clock, 4 MHz, rising edges at k * 250 ns
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk 2k

* read clock and precharge, as in the macro with a read in every cycle
Xclk_b clki clk  vdd 0 sg13g2_buf_2
Xclk_i clkb clki vdd 0 sg13g2_inv_1
Xrclk  rclk clkb en vdd 0 sg13g2_nand2_1
Xpre_b preb rclk vdd 0 sg13g2_inv_4
Ven    en   0 {vdd}

* trim code, driven as the control logic drives it, through kit inverters
Vt0 t0_b 0 {vdd}
Vt1 t1_b 0 {vdd}
Vt2 t2_b 0 0
Xt0 trim0 t0_b vdd 0 sg13g2_inv_1
Xt1 trim1 t1_b vdd 0 sg13g2_inv_1
Xt2 trim2 t2_b vdd 0 sg13g2_inv_1
Vcal cal_b 0 {vdd}
Xcal cal cal_b vdd 0 sg13g2_inv_1

* row selection, low for the row read in each cycle
* Rows 0 and 2 hold 1, rows 1 and 3 hold 0; one row a cycle from cycle 1.
Vsel0 sel0 0 pwl(0 {vdd} 255n {vdd} 257n 0 505n 0 507n {vdd})
Vsel1 sel1 0 pwl(0 {vdd} 505n {vdd} 507n 0 755n 0 757n {vdd})
Vsel2 sel2 0 pwl(0 {vdd} 755n {vdd} 757n 0 1005n 0 1007n {vdd})
Vsel3 sel3 0 pwl(0 {vdd} 1005n {vdd} 1007n 0 1255n 0 1257n {vdd})

* wordline drivers, the decoder's depth from the clock
Xwd_a clk_a clki vdd 0 sg13g2_inv_1
Xwd_b clk_b clk_a vdd 0 sg13g2_inv_2
Xrw0 rwl0 clk_b sel0 vdd 0 sg13g2_nor2_2
Xrw1 rwl1 clk_b sel1 vdd 0 sg13g2_nor2_2
Xrw2 rwl2 clk_b sel2 vdd 0 sg13g2_nor2_2
Xrw3 rwl3 clk_b sel3 vdd 0 sg13g2_nor2_2

* wordline loads of the other fifteen columns and their wiring
Xl0 0 rwl0 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl1 0 rwl1 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl2 0 rwl2 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Xl3 0 rwl3 0 0 sg13_lv_nmos w=15u l=0.25u as=4.5p ad=4.5p ps=39u pd=39u
Cl0 rwl0 0 9.6f
Cl1 rwl1 0 9.6f
Cl2 rwl2 0 9.6f
Cl3 rwl3 0 9.6f

* one column: four real cells, the other 124 as loads
Xcol rwl0 rwl1 rwl2 rwl3 wbl wblb rbl vgc vdd vdd 0 column128
Xwbl wbl  0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwbb wblb 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* read path
Xpre preb vdd rbl vgc vdd 0 precharge
Xrb  rbl trim0 trim1 trim2 rout vdd 0 readbuf
Xol  rout strobe q vdd 0 outlatch
Xrep cal rclk trim0 trim1 trim2 strobe cmp vdd 0 replica
Cq   q 0 5f

* every cell of the column, inverse checkerboard
.include "../netlists/column_ic.inc"

.csparam half_supply = {vdd/2}

.save v(clk) v(vdd) v(rbl) v(rout) v(strobe) v(cmp) v(q) v(xrep.mid) v(xrep.rbl)
.include "../netlists/column_save.inc"

.control
set num_threads=1
tran 5n 1250n

* state at measurement start, the first read
set tcheck = 240n
meas tran rail_vddm find v(vdd) at=240n
let rail_vddp = rail_vddm
.include "../netlists/column_state.inc"

* rows 0 and 2 hold 1, rows 1 and 3 hold 0
meas tran q0 find v(q) at=495n
meas tran q1 find v(q) at=745n
meas tran q2 find v(q) at=995n
meas tran q3 find v(q) at=1245n
meas tran low1 find v(rbl) when v(strobe)=$&half_supply rise=3
meas tran high0 find v(rbl) when v(strobe)=$&half_supply rise=2
let bit_errors = (q0 gt half_supply) + (q1 lt half_supply) + (q2 gt half_supply) + (q3 lt half_supply)
print bit_errors
.endc

.end
