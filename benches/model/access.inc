* ==============================================================================
* access.inc -- read path from the clock pin to DOUT on transistors
* ==============================================================================

.include "../../netlists/column4.sp"
.include "../../netlists/rowload.sp"

* ------------------------------------------------------------------------------
* Supplies and header
* ------------------------------------------------------------------------------

Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* control outputs through kit inverters, as the control block drives them
* The sources are the inverted levels: array and periphery on VDD, the
* retention header off, trim at the reset code 4, CAL low, DOUT enabled.
Vactb_b  actb_b  0 {vdd}
Vretb_b  retb_b  0 0
Vperb_b  perb_b  0 {vdd}
Vt0_b    t0_b    0 {vdd}
Vt1_b    t1_b    0 {vdd}
Vt2_b    t2_b    0 0
Vcal_b   cal_b   0 {vdd}
Vouten_b outen_b 0 0
Vready   ready   0 {vdd}
Xactb  actb  actb_b  vdd 0 sg13g2_inv_1
Xretb  retb  retb_b  vdd 0 sg13g2_inv_1
Xperb  perb  perb_b  vdd 0 sg13g2_inv_1
Xt0    trim0 t0_b    vdd 0 sg13g2_inv_1
Xt1    trim1 t1_b    vdd 0 sg13g2_inv_1
Xt2    trim2 t2_b    vdd 0 sg13g2_inv_1
Xcal   cal   cal_b   vdd 0 sg13g2_inv_1
Xouten outen outen_b vdd 0 sg13g2_inv_1

Xhdr actb retb perb vdd vret vddm vddp 0 header

Xon_i  on     perb  vdd 0 sg13g2_inv_1
Xrdy_i readyb ready vdd 0 sg13g2_inv_1
Xoe_i  outenb outen vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Clock and input flip-flops
* ------------------------------------------------------------------------------

* clock, 4 MHz, rising edges at k * 250 ns
* It starts high, so the operating point is taken with RBL precharged.
Vclk clk_src 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
Rclk clk_src clk 2k

Xclk_b clki clk  vddp 0 sg13g2_buf_2
Xclk_i clkb clki vddp 0 sg13g2_inv_1

* address pins, rows 62, 63 and 62 captured at 250, 500 and 750 ns
* A0 changes 5 ns after the rising edge before its capture, as in the
* macro access bench. The first cycle reads the row that the operating
* point leaves in the flip-flops, and row 62 then sets DOUT high before the
* timed reads.
VA0 a0_src 0 pwl(0 0 255n 0 257n {vdd} 505n {vdd} 507n 0)
RA0 a0_src a0 2k
VA1 a1_src 0 {vdd}
RA1 a1_src a1 2k
VA2 a2_src 0 {vdd}
RA2 a2_src a2 2k
VA3 a3_src 0 {vdd}
RA3 a3_src a3 2k
VA4 a4_src 0 {vdd}
RA4 a4_src a4 2k
VA5 a5_src 0 {vdd}
RA5 a5_src a5 2k
VWEN wen_src 0 0
RWEN wen_src wen 2k

Xin_a0  a0  clki 0    a0q  vddp 0 inlatch
Xin_a1  a1  clki 0    a1q  vddp 0 inlatch
Xin_a2  a2  clki 0    a2q  vddp 0 inlatch
Xin_a3  a3  clki 0    a3q  vddp 0 inlatch
Xin_a4  a4  clki 0    a4q  vddp 0 inlatch
Xin_a5  a5  clki 0    a5q  vddp 0 inlatch
Xin_wen wen clki 0    wenq vddp 0 inlatch
Xin_rdy readyb clki actb idle vddp 0 inlatch

* data flip-flops, DIN held low
Xin_d0  0 clki 0 d0q  vddp 0 inlatch
Xin_d1  0 clki 0 d1q  vddp 0 inlatch
Xin_d2  0 clki 0 d2q  vddp 0 inlatch
Xin_d3  0 clki 0 d3q  vddp 0 inlatch
Xin_d4  0 clki 0 d4q  vddp 0 inlatch
Xin_d5  0 clki 0 d5q  vddp 0 inlatch
Xin_d6  0 clki 0 d6q  vddp 0 inlatch
Xin_d7  0 clki 0 d7q  vddp 0 inlatch
Xin_d8  0 clki 0 d8q  vddp 0 inlatch
Xin_d9  0 clki 0 d9q  vddp 0 inlatch
Xin_d10 0 clki 0 d10q vddp 0 inlatch
Xin_d11 0 clki 0 d11q vddp 0 inlatch
Xin_d12 0 clki 0 d12q vddp 0 inlatch
Xin_d13 0 clki 0 d13q vddp 0 inlatch
Xin_d14 0 clki 0 d14q vddp 0 inlatch
Xin_d15 0 clki 0 d15q vddp 0 inlatch

* ------------------------------------------------------------------------------
* Port enables, read clock and decoder
* ------------------------------------------------------------------------------

Xwen_i wenqb wenq  vddp 0 sg13g2_inv_1
Xre_g  re    wenq  idle vddp 0 sg13g2_nor2_1
Xwe_g  we    wenqb idle vddp 0 sg13g2_nor2_1

Xen_n  enb   re    cal  vddp 0 sg13g2_nor2_1
Xen_i  en    enb   vddp 0 sg13g2_inv_1
Xrclk  rclk  clkb  en   vddp 0 sg13g2_nand2_1
Xpre_b preb  rclk  vddp 0 sg13g2_inv_4

Xdec a0q a1q a2q a3q a4q a5q clki re we actb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31
+ rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47
+ rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63
+ vddp 0 rowdec

* every wordline carries fifteen columns' cells and its wiring
Xrows vddm vdd 0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31
+ rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47
+ rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63
+ rowload

* ------------------------------------------------------------------------------
* Column, replica and DOUT
* ------------------------------------------------------------------------------

* rows 60 to 63 of one column, the far row last
* Row 62 holds 1 and row 63 holds 0, as in the macro access bench.
Xcol rwl60 rwl61 rwl62 rwl63 wbl wblb rbl vgc vddm vdd 0 column4
Xwd  d0q we wbl wblb vddp 0 wdrv

Xpre preb on rbl vgc vddp 0 precharge
Xrb  rbl trim0 trim1 trim2 rout vddp 0 readbuf
Xol  rout strobe q vddp 0 outlatch
Xrep cal rclk trim0 trim1 trim2 strobe cmp vddp 0 replica
Xdo  dout q outenb vdd 0 sg13g2_nor2_1
Cdout dout 0 10f

* precharge and footer gates of the other fifteen columns
Xpl vddp preb vddp vddp sg13_lv_pmos w=30u l=0.13u as=9p ad=9p ps=60.6u pd=60.6u
Xfl 0    on   0    0    sg13_lv_nmos w=30u l=0.13u as=9p ad=9p ps=60.6u pd=60.6u

* strobe load of the other fifteen output flip-flops
Xsl1  0 strobe sq1  vddp 0 outlatch
Xsl2  0 strobe sq2  vddp 0 outlatch
Xsl3  0 strobe sq3  vddp 0 outlatch
Xsl4  0 strobe sq4  vddp 0 outlatch
Xsl5  0 strobe sq5  vddp 0 outlatch
Xsl6  0 strobe sq6  vddp 0 outlatch
Xsl7  0 strobe sq7  vddp 0 outlatch
Xsl8  0 strobe sq8  vddp 0 outlatch
Xsl9  0 strobe sq9  vddp 0 outlatch
Xsl10 0 strobe sq10 vddp 0 outlatch
Xsl11 0 strobe sq11 vddp 0 outlatch
Xsl12 0 strobe sq12 vddp 0 outlatch
Xsl13 0 strobe sq13 vddp 0 outlatch
Xsl14 0 strobe sq14 vddp 0 outlatch
Xsl15 0 strobe sq15 vddp 0 outlatch

* initial state, inverse checkerboard in the cells
.include "../../netlists/column_ic.inc"

* A 1 TOhm shunt on every node, because at tt the operating point needed
* source stepping and the run then stopped at 36 ns with "timestep too
* small" at node "vdd". With it the operating point converges in dynamic
* gmin stepping and the run goes through (note on the model's read path).
.options rshunt=1e12

.save v(clk) v(a0q) v(rwl62) v(rwl63) v(xrep.rwl) v(xrep.det) v(xrep.rbl) v(strobe) v(q) v(dout) v(vddp)

.control
set num_threads=1
optran 1 1 1 0 10u 0

* A step of at most 0.5 ns, because the run stopped with "timestep too
* small" at node "vdd" at ss_cold with a step of 5 ns and at ff_hot with
* 1 ns (note on the model's read path). The run goes on to 225 ns after the
* last timed falling edge, so a late DOUT edge is still seen.
tran 5n 1105n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata access_waves.txt v(clk) v(a0q) v(rwl62) v(rwl63) v(xrep.rwl) v(xrep.det) v(xrep.rbl) v(strobe) v(dout)
rusage all
.endc
