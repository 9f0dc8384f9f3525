* bench: checkerboard and inverse through the drawn tile
* ==============================================================================
* tile_rw.sp -- every cell of the tile written and read back at 4 MHz
* ==============================================================================

.param period = 250n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd  vdd_src 0 {vdd}
Rdd  vdd_src vdd 1

* array rail on VRET for cycles 3 and 4, on VDD for every write and read
Vddm vddm_src 0 pwl(0 {vdd}  {3*period + 20n} {vdd}  {3*period + 70n} {vret}
+                   {4*period + 150n} {vret}  {4*period + 200n} {vdd})
Rddm vddm_src vddm 200

* ------------------------------------------------------------------------------
* Tile
* ------------------------------------------------------------------------------
* The n-wells sit on VDD, as in the macro.

Xtile vddm vdd 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12
+ rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12
+ wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10
+ wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vgc0 vgc1 vgc2 vgc3 vgc4 vgc5 vgc6 vgc7 vgc8 vgc9
+ vgc10 vgc11 vgc12 vgc13 vgc14 vgc15 tile16

* ------------------------------------------------------------------------------
* Clock and read columns
* ------------------------------------------------------------------------------
* The clock starts high, so the operating point is taken with RBL precharged.

Vclk clk_src 0 pulse({vdd} 0 125n 2n 2n 123n {period})
Rclk clk_src clk 2k
Xclk preb clk vdd 0 sg13g2_inv_4

* precharge and column footer, as in the macro, the footer always on
Xpre0   rbl0  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot0  vgc0  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre1   rbl1  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot1  vgc1  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre2   rbl2  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot2  vgc2  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre3   rbl3  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot3  vgc3  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre4   rbl4  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot4  vgc4  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre5   rbl5  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot5  vgc5  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre6   rbl6  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot6  vgc6  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre7   rbl7  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot7  vgc7  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre8   rbl8  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot8  vgc8  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre9   rbl9  preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot9  vgc9  vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre10  rbl10 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot10 vgc10 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre11  rbl11 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot11 vgc11 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre12  rbl12 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot12 vgc12 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre13  rbl13 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot13 vgc13 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre14  rbl14 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot14 vgc14 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpre15  rbl15 preb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xfoot15 vgc15 vdd  0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ------------------------------------------------------------------------------
* Write drivers
* ------------------------------------------------------------------------------
* Both bitlines sit high while WE is low. Cycles 1 and 2 write the
* checkerboard into the even and odd rows, cycles 21 and 22 its inverse.

Vwe we_src 0 pwl(0 0  {period + 10n} 0  {period + 12n} {vdd}  {3*period + 5n} {vdd}
+                {3*period + 7n} 0  {21*period + 10n} 0  {21*period + 12n} {vdd}
+                {23*period + 5n} {vdd}  {23*period + 7n} 0)
Rwe we_src we_in 2k
Xwe we we_in vdd 0 sg13g2_buf_4

* data of the even columns; the odd columns take its inverse
Vd d_src 0 pwl(0 0  {period + 10n} 0  {period + 12n} {vdd}  {2*period + 10n} {vdd}
+              {2*period + 12n} 0  {22*period + 10n} 0  {22*period + 12n} {vdd})
Rd d_src d_in 2k
Xd_even d_even d_in   vdd 0 sg13g2_buf_4
Xd_odd  d_odd  d_even vdd 0 sg13g2_inv_4

* WBL = not (WE and not D), WBLB = not (WE and D)
Xwbl0   wbl0   we d_odd  vdd 0 sg13g2_nand2_2
Xwblb0  wblb0  we d_even vdd 0 sg13g2_nand2_2
Xwbl1   wbl1   we d_even vdd 0 sg13g2_nand2_2
Xwblb1  wblb1  we d_odd  vdd 0 sg13g2_nand2_2
Xwbl2   wbl2   we d_odd  vdd 0 sg13g2_nand2_2
Xwblb2  wblb2  we d_even vdd 0 sg13g2_nand2_2
Xwbl3   wbl3   we d_even vdd 0 sg13g2_nand2_2
Xwblb3  wblb3  we d_odd  vdd 0 sg13g2_nand2_2
Xwbl4   wbl4   we d_odd  vdd 0 sg13g2_nand2_2
Xwblb4  wblb4  we d_even vdd 0 sg13g2_nand2_2
Xwbl5   wbl5   we d_even vdd 0 sg13g2_nand2_2
Xwblb5  wblb5  we d_odd  vdd 0 sg13g2_nand2_2
Xwbl6   wbl6   we d_odd  vdd 0 sg13g2_nand2_2
Xwblb6  wblb6  we d_even vdd 0 sg13g2_nand2_2
Xwbl7   wbl7   we d_even vdd 0 sg13g2_nand2_2
Xwblb7  wblb7  we d_odd  vdd 0 sg13g2_nand2_2
Xwbl8   wbl8   we d_odd  vdd 0 sg13g2_nand2_2
Xwblb8  wblb8  we d_even vdd 0 sg13g2_nand2_2
Xwbl9   wbl9   we d_even vdd 0 sg13g2_nand2_2
Xwblb9  wblb9  we d_odd  vdd 0 sg13g2_nand2_2
Xwbl10  wbl10  we d_odd  vdd 0 sg13g2_nand2_2
Xwblb10 wblb10 we d_even vdd 0 sg13g2_nand2_2
Xwbl11  wbl11  we d_even vdd 0 sg13g2_nand2_2
Xwblb11 wblb11 we d_odd  vdd 0 sg13g2_nand2_2
Xwbl12  wbl12  we d_odd  vdd 0 sg13g2_nand2_2
Xwblb12 wblb12 we d_even vdd 0 sg13g2_nand2_2
Xwbl13  wbl13  we d_even vdd 0 sg13g2_nand2_2
Xwblb13 wblb13 we d_odd  vdd 0 sg13g2_nand2_2
Xwbl14  wbl14  we d_odd  vdd 0 sg13g2_nand2_2
Xwblb14 wblb14 we d_even vdd 0 sg13g2_nand2_2
Xwbl15  wbl15  we d_even vdd 0 sg13g2_nand2_2
Xwblb15 wblb15 we d_odd  vdd 0 sg13g2_nand2_2

* ------------------------------------------------------------------------------
* Wordlines
* ------------------------------------------------------------------------------
* The even rows are written in cycles 1 and 21, the odd rows in cycles 2 and
* 22, and row r is read in cycles 5 + r and 23 + r. Each wordline is high for
* most of the clock's low half.

Vwwl_even wwl_even_src 0 pulse(0 {vdd} {period + 127n}   2n 2n 113n {20*period})
Vwwl_odd  wwl_odd_src  0 pulse(0 {vdd} {2*period + 127n} 2n 2n 113n {20*period})
Rwwl_even wwl_even_src wwl_even 2k
Rwwl_odd  wwl_odd_src  wwl_odd  2k

Xwwl0  wwl0  wwl_even vdd 0 sg13g2_buf_4
Xwwl1  wwl1  wwl_odd  vdd 0 sg13g2_buf_4
Xwwl2  wwl2  wwl_even vdd 0 sg13g2_buf_4
Xwwl3  wwl3  wwl_odd  vdd 0 sg13g2_buf_4
Xwwl4  wwl4  wwl_even vdd 0 sg13g2_buf_4
Xwwl5  wwl5  wwl_odd  vdd 0 sg13g2_buf_4
Xwwl6  wwl6  wwl_even vdd 0 sg13g2_buf_4
Xwwl7  wwl7  wwl_odd  vdd 0 sg13g2_buf_4
Xwwl8  wwl8  wwl_even vdd 0 sg13g2_buf_4
Xwwl9  wwl9  wwl_odd  vdd 0 sg13g2_buf_4
Xwwl10 wwl10 wwl_even vdd 0 sg13g2_buf_4
Xwwl11 wwl11 wwl_odd  vdd 0 sg13g2_buf_4
Xwwl12 wwl12 wwl_even vdd 0 sg13g2_buf_4
Xwwl13 wwl13 wwl_odd  vdd 0 sg13g2_buf_4
Xwwl14 wwl14 wwl_even vdd 0 sg13g2_buf_4
Xwwl15 wwl15 wwl_odd  vdd 0 sg13g2_buf_4

Vrwl0  rwl0_src 0 pulse(0 {vdd} {(5 + 0)*period + 127n} 2n 2n 113n {18*period})
Vrwl1  rwl1_src 0 pulse(0 {vdd} {(5 + 1)*period + 127n} 2n 2n 113n {18*period})
Vrwl2  rwl2_src 0 pulse(0 {vdd} {(5 + 2)*period + 127n} 2n 2n 113n {18*period})
Vrwl3  rwl3_src 0 pulse(0 {vdd} {(5 + 3)*period + 127n} 2n 2n 113n {18*period})
Vrwl4  rwl4_src 0 pulse(0 {vdd} {(5 + 4)*period + 127n} 2n 2n 113n {18*period})
Vrwl5  rwl5_src 0 pulse(0 {vdd} {(5 + 5)*period + 127n} 2n 2n 113n {18*period})
Vrwl6  rwl6_src 0 pulse(0 {vdd} {(5 + 6)*period + 127n} 2n 2n 113n {18*period})
Vrwl7  rwl7_src 0 pulse(0 {vdd} {(5 + 7)*period + 127n} 2n 2n 113n {18*period})
Vrwl8  rwl8_src 0 pulse(0 {vdd} {(5 + 8)*period + 127n} 2n 2n 113n {18*period})
Vrwl9  rwl9_src 0 pulse(0 {vdd} {(5 + 9)*period + 127n} 2n 2n 113n {18*period})
Vrwl10 rwl10_src 0 pulse(0 {vdd} {(5 + 10)*period + 127n} 2n 2n 113n {18*period})
Vrwl11 rwl11_src 0 pulse(0 {vdd} {(5 + 11)*period + 127n} 2n 2n 113n {18*period})
Vrwl12 rwl12_src 0 pulse(0 {vdd} {(5 + 12)*period + 127n} 2n 2n 113n {18*period})
Vrwl13 rwl13_src 0 pulse(0 {vdd} {(5 + 13)*period + 127n} 2n 2n 113n {18*period})
Vrwl14 rwl14_src 0 pulse(0 {vdd} {(5 + 14)*period + 127n} 2n 2n 113n {18*period})
Vrwl15 rwl15_src 0 pulse(0 {vdd} {(5 + 15)*period + 127n} 2n 2n 113n {18*period})

Rrwl0  rwl0_src rwl0_in 2k
Rrwl1  rwl1_src rwl1_in 2k
Rrwl2  rwl2_src rwl2_in 2k
Rrwl3  rwl3_src rwl3_in 2k
Rrwl4  rwl4_src rwl4_in 2k
Rrwl5  rwl5_src rwl5_in 2k
Rrwl6  rwl6_src rwl6_in 2k
Rrwl7  rwl7_src rwl7_in 2k
Rrwl8  rwl8_src rwl8_in 2k
Rrwl9  rwl9_src rwl9_in 2k
Rrwl10 rwl10_src rwl10_in 2k
Rrwl11 rwl11_src rwl11_in 2k
Rrwl12 rwl12_src rwl12_in 2k
Rrwl13 rwl13_src rwl13_in 2k
Rrwl14 rwl14_src rwl14_in 2k
Rrwl15 rwl15_src rwl15_in 2k

Xrwl0  rwl0  rwl0_in vdd 0 sg13g2_buf_4
Xrwl1  rwl1  rwl1_in vdd 0 sg13g2_buf_4
Xrwl2  rwl2  rwl2_in vdd 0 sg13g2_buf_4
Xrwl3  rwl3  rwl3_in vdd 0 sg13g2_buf_4
Xrwl4  rwl4  rwl4_in vdd 0 sg13g2_buf_4
Xrwl5  rwl5  rwl5_in vdd 0 sg13g2_buf_4
Xrwl6  rwl6  rwl6_in vdd 0 sg13g2_buf_4
Xrwl7  rwl7  rwl7_in vdd 0 sg13g2_buf_4
Xrwl8  rwl8  rwl8_in vdd 0 sg13g2_buf_4
Xrwl9  rwl9  rwl9_in vdd 0 sg13g2_buf_4
Xrwl10 rwl10 rwl10_in vdd 0 sg13g2_buf_4
Xrwl11 rwl11 rwl11_in vdd 0 sg13g2_buf_4
Xrwl12 rwl12 rwl12_in vdd 0 sg13g2_buf_4
Xrwl13 rwl13 rwl13_in vdd 0 sg13g2_buf_4
Xrwl14 rwl14 rwl14_in vdd 0 sg13g2_buf_4
Xrwl15 rwl15 rwl15_in vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* Every cell starts holding the inverse of the checkerboard, so both writes
* flip all of them.

.ic v(xtile.xr0c0.q)=0 v(xtile.xr0c0.qb)={vdd} v(xtile.xr0c1.q)={vdd} v(xtile.xr0c1.qb)=0 v(xtile.xr0c2.q)=0 v(xtile.xr0c2.qb)={vdd}
+ v(xtile.xr0c3.q)={vdd} v(xtile.xr0c3.qb)=0 v(xtile.xr0c4.q)=0 v(xtile.xr0c4.qb)={vdd} v(xtile.xr0c5.q)={vdd} v(xtile.xr0c5.qb)=0
+ v(xtile.xr0c6.q)=0 v(xtile.xr0c6.qb)={vdd} v(xtile.xr0c7.q)={vdd} v(xtile.xr0c7.qb)=0 v(xtile.xr0c8.q)=0 v(xtile.xr0c8.qb)={vdd}
+ v(xtile.xr0c9.q)={vdd} v(xtile.xr0c9.qb)=0 v(xtile.xr0c10.q)=0 v(xtile.xr0c10.qb)={vdd} v(xtile.xr0c11.q)={vdd} v(xtile.xr0c11.qb)=0
+ v(xtile.xr0c12.q)=0 v(xtile.xr0c12.qb)={vdd} v(xtile.xr0c13.q)={vdd} v(xtile.xr0c13.qb)=0 v(xtile.xr0c14.q)=0 v(xtile.xr0c14.qb)={vdd}
+ v(xtile.xr0c15.q)={vdd} v(xtile.xr0c15.qb)=0
.ic v(xtile.xr1c0.q)={vdd} v(xtile.xr1c0.qb)=0 v(xtile.xr1c1.q)=0 v(xtile.xr1c1.qb)={vdd} v(xtile.xr1c2.q)={vdd} v(xtile.xr1c2.qb)=0
+ v(xtile.xr1c3.q)=0 v(xtile.xr1c3.qb)={vdd} v(xtile.xr1c4.q)={vdd} v(xtile.xr1c4.qb)=0 v(xtile.xr1c5.q)=0 v(xtile.xr1c5.qb)={vdd}
+ v(xtile.xr1c6.q)={vdd} v(xtile.xr1c6.qb)=0 v(xtile.xr1c7.q)=0 v(xtile.xr1c7.qb)={vdd} v(xtile.xr1c8.q)={vdd} v(xtile.xr1c8.qb)=0
+ v(xtile.xr1c9.q)=0 v(xtile.xr1c9.qb)={vdd} v(xtile.xr1c10.q)={vdd} v(xtile.xr1c10.qb)=0 v(xtile.xr1c11.q)=0 v(xtile.xr1c11.qb)={vdd}
+ v(xtile.xr1c12.q)={vdd} v(xtile.xr1c12.qb)=0 v(xtile.xr1c13.q)=0 v(xtile.xr1c13.qb)={vdd} v(xtile.xr1c14.q)={vdd} v(xtile.xr1c14.qb)=0
+ v(xtile.xr1c15.q)=0 v(xtile.xr1c15.qb)={vdd}
.ic v(xtile.xr2c0.q)=0 v(xtile.xr2c0.qb)={vdd} v(xtile.xr2c1.q)={vdd} v(xtile.xr2c1.qb)=0 v(xtile.xr2c2.q)=0 v(xtile.xr2c2.qb)={vdd}
+ v(xtile.xr2c3.q)={vdd} v(xtile.xr2c3.qb)=0 v(xtile.xr2c4.q)=0 v(xtile.xr2c4.qb)={vdd} v(xtile.xr2c5.q)={vdd} v(xtile.xr2c5.qb)=0
+ v(xtile.xr2c6.q)=0 v(xtile.xr2c6.qb)={vdd} v(xtile.xr2c7.q)={vdd} v(xtile.xr2c7.qb)=0 v(xtile.xr2c8.q)=0 v(xtile.xr2c8.qb)={vdd}
+ v(xtile.xr2c9.q)={vdd} v(xtile.xr2c9.qb)=0 v(xtile.xr2c10.q)=0 v(xtile.xr2c10.qb)={vdd} v(xtile.xr2c11.q)={vdd} v(xtile.xr2c11.qb)=0
+ v(xtile.xr2c12.q)=0 v(xtile.xr2c12.qb)={vdd} v(xtile.xr2c13.q)={vdd} v(xtile.xr2c13.qb)=0 v(xtile.xr2c14.q)=0 v(xtile.xr2c14.qb)={vdd}
+ v(xtile.xr2c15.q)={vdd} v(xtile.xr2c15.qb)=0
.ic v(xtile.xr3c0.q)={vdd} v(xtile.xr3c0.qb)=0 v(xtile.xr3c1.q)=0 v(xtile.xr3c1.qb)={vdd} v(xtile.xr3c2.q)={vdd} v(xtile.xr3c2.qb)=0
+ v(xtile.xr3c3.q)=0 v(xtile.xr3c3.qb)={vdd} v(xtile.xr3c4.q)={vdd} v(xtile.xr3c4.qb)=0 v(xtile.xr3c5.q)=0 v(xtile.xr3c5.qb)={vdd}
+ v(xtile.xr3c6.q)={vdd} v(xtile.xr3c6.qb)=0 v(xtile.xr3c7.q)=0 v(xtile.xr3c7.qb)={vdd} v(xtile.xr3c8.q)={vdd} v(xtile.xr3c8.qb)=0
+ v(xtile.xr3c9.q)=0 v(xtile.xr3c9.qb)={vdd} v(xtile.xr3c10.q)={vdd} v(xtile.xr3c10.qb)=0 v(xtile.xr3c11.q)=0 v(xtile.xr3c11.qb)={vdd}
+ v(xtile.xr3c12.q)={vdd} v(xtile.xr3c12.qb)=0 v(xtile.xr3c13.q)=0 v(xtile.xr3c13.qb)={vdd} v(xtile.xr3c14.q)={vdd} v(xtile.xr3c14.qb)=0
+ v(xtile.xr3c15.q)=0 v(xtile.xr3c15.qb)={vdd}
.ic v(xtile.xr4c0.q)=0 v(xtile.xr4c0.qb)={vdd} v(xtile.xr4c1.q)={vdd} v(xtile.xr4c1.qb)=0 v(xtile.xr4c2.q)=0 v(xtile.xr4c2.qb)={vdd}
+ v(xtile.xr4c3.q)={vdd} v(xtile.xr4c3.qb)=0 v(xtile.xr4c4.q)=0 v(xtile.xr4c4.qb)={vdd} v(xtile.xr4c5.q)={vdd} v(xtile.xr4c5.qb)=0
+ v(xtile.xr4c6.q)=0 v(xtile.xr4c6.qb)={vdd} v(xtile.xr4c7.q)={vdd} v(xtile.xr4c7.qb)=0 v(xtile.xr4c8.q)=0 v(xtile.xr4c8.qb)={vdd}
+ v(xtile.xr4c9.q)={vdd} v(xtile.xr4c9.qb)=0 v(xtile.xr4c10.q)=0 v(xtile.xr4c10.qb)={vdd} v(xtile.xr4c11.q)={vdd} v(xtile.xr4c11.qb)=0
+ v(xtile.xr4c12.q)=0 v(xtile.xr4c12.qb)={vdd} v(xtile.xr4c13.q)={vdd} v(xtile.xr4c13.qb)=0 v(xtile.xr4c14.q)=0 v(xtile.xr4c14.qb)={vdd}
+ v(xtile.xr4c15.q)={vdd} v(xtile.xr4c15.qb)=0
.ic v(xtile.xr5c0.q)={vdd} v(xtile.xr5c0.qb)=0 v(xtile.xr5c1.q)=0 v(xtile.xr5c1.qb)={vdd} v(xtile.xr5c2.q)={vdd} v(xtile.xr5c2.qb)=0
+ v(xtile.xr5c3.q)=0 v(xtile.xr5c3.qb)={vdd} v(xtile.xr5c4.q)={vdd} v(xtile.xr5c4.qb)=0 v(xtile.xr5c5.q)=0 v(xtile.xr5c5.qb)={vdd}
+ v(xtile.xr5c6.q)={vdd} v(xtile.xr5c6.qb)=0 v(xtile.xr5c7.q)=0 v(xtile.xr5c7.qb)={vdd} v(xtile.xr5c8.q)={vdd} v(xtile.xr5c8.qb)=0
+ v(xtile.xr5c9.q)=0 v(xtile.xr5c9.qb)={vdd} v(xtile.xr5c10.q)={vdd} v(xtile.xr5c10.qb)=0 v(xtile.xr5c11.q)=0 v(xtile.xr5c11.qb)={vdd}
+ v(xtile.xr5c12.q)={vdd} v(xtile.xr5c12.qb)=0 v(xtile.xr5c13.q)=0 v(xtile.xr5c13.qb)={vdd} v(xtile.xr5c14.q)={vdd} v(xtile.xr5c14.qb)=0
+ v(xtile.xr5c15.q)=0 v(xtile.xr5c15.qb)={vdd}
.ic v(xtile.xr6c0.q)=0 v(xtile.xr6c0.qb)={vdd} v(xtile.xr6c1.q)={vdd} v(xtile.xr6c1.qb)=0 v(xtile.xr6c2.q)=0 v(xtile.xr6c2.qb)={vdd}
+ v(xtile.xr6c3.q)={vdd} v(xtile.xr6c3.qb)=0 v(xtile.xr6c4.q)=0 v(xtile.xr6c4.qb)={vdd} v(xtile.xr6c5.q)={vdd} v(xtile.xr6c5.qb)=0
+ v(xtile.xr6c6.q)=0 v(xtile.xr6c6.qb)={vdd} v(xtile.xr6c7.q)={vdd} v(xtile.xr6c7.qb)=0 v(xtile.xr6c8.q)=0 v(xtile.xr6c8.qb)={vdd}
+ v(xtile.xr6c9.q)={vdd} v(xtile.xr6c9.qb)=0 v(xtile.xr6c10.q)=0 v(xtile.xr6c10.qb)={vdd} v(xtile.xr6c11.q)={vdd} v(xtile.xr6c11.qb)=0
+ v(xtile.xr6c12.q)=0 v(xtile.xr6c12.qb)={vdd} v(xtile.xr6c13.q)={vdd} v(xtile.xr6c13.qb)=0 v(xtile.xr6c14.q)=0 v(xtile.xr6c14.qb)={vdd}
+ v(xtile.xr6c15.q)={vdd} v(xtile.xr6c15.qb)=0
.ic v(xtile.xr7c0.q)={vdd} v(xtile.xr7c0.qb)=0 v(xtile.xr7c1.q)=0 v(xtile.xr7c1.qb)={vdd} v(xtile.xr7c2.q)={vdd} v(xtile.xr7c2.qb)=0
+ v(xtile.xr7c3.q)=0 v(xtile.xr7c3.qb)={vdd} v(xtile.xr7c4.q)={vdd} v(xtile.xr7c4.qb)=0 v(xtile.xr7c5.q)=0 v(xtile.xr7c5.qb)={vdd}
+ v(xtile.xr7c6.q)={vdd} v(xtile.xr7c6.qb)=0 v(xtile.xr7c7.q)=0 v(xtile.xr7c7.qb)={vdd} v(xtile.xr7c8.q)={vdd} v(xtile.xr7c8.qb)=0
+ v(xtile.xr7c9.q)=0 v(xtile.xr7c9.qb)={vdd} v(xtile.xr7c10.q)={vdd} v(xtile.xr7c10.qb)=0 v(xtile.xr7c11.q)=0 v(xtile.xr7c11.qb)={vdd}
+ v(xtile.xr7c12.q)={vdd} v(xtile.xr7c12.qb)=0 v(xtile.xr7c13.q)=0 v(xtile.xr7c13.qb)={vdd} v(xtile.xr7c14.q)={vdd} v(xtile.xr7c14.qb)=0
+ v(xtile.xr7c15.q)=0 v(xtile.xr7c15.qb)={vdd}
.ic v(xtile.xr8c0.q)=0 v(xtile.xr8c0.qb)={vdd} v(xtile.xr8c1.q)={vdd} v(xtile.xr8c1.qb)=0 v(xtile.xr8c2.q)=0 v(xtile.xr8c2.qb)={vdd}
+ v(xtile.xr8c3.q)={vdd} v(xtile.xr8c3.qb)=0 v(xtile.xr8c4.q)=0 v(xtile.xr8c4.qb)={vdd} v(xtile.xr8c5.q)={vdd} v(xtile.xr8c5.qb)=0
+ v(xtile.xr8c6.q)=0 v(xtile.xr8c6.qb)={vdd} v(xtile.xr8c7.q)={vdd} v(xtile.xr8c7.qb)=0 v(xtile.xr8c8.q)=0 v(xtile.xr8c8.qb)={vdd}
+ v(xtile.xr8c9.q)={vdd} v(xtile.xr8c9.qb)=0 v(xtile.xr8c10.q)=0 v(xtile.xr8c10.qb)={vdd} v(xtile.xr8c11.q)={vdd} v(xtile.xr8c11.qb)=0
+ v(xtile.xr8c12.q)=0 v(xtile.xr8c12.qb)={vdd} v(xtile.xr8c13.q)={vdd} v(xtile.xr8c13.qb)=0 v(xtile.xr8c14.q)=0 v(xtile.xr8c14.qb)={vdd}
+ v(xtile.xr8c15.q)={vdd} v(xtile.xr8c15.qb)=0
.ic v(xtile.xr9c0.q)={vdd} v(xtile.xr9c0.qb)=0 v(xtile.xr9c1.q)=0 v(xtile.xr9c1.qb)={vdd} v(xtile.xr9c2.q)={vdd} v(xtile.xr9c2.qb)=0
+ v(xtile.xr9c3.q)=0 v(xtile.xr9c3.qb)={vdd} v(xtile.xr9c4.q)={vdd} v(xtile.xr9c4.qb)=0 v(xtile.xr9c5.q)=0 v(xtile.xr9c5.qb)={vdd}
+ v(xtile.xr9c6.q)={vdd} v(xtile.xr9c6.qb)=0 v(xtile.xr9c7.q)=0 v(xtile.xr9c7.qb)={vdd} v(xtile.xr9c8.q)={vdd} v(xtile.xr9c8.qb)=0
+ v(xtile.xr9c9.q)=0 v(xtile.xr9c9.qb)={vdd} v(xtile.xr9c10.q)={vdd} v(xtile.xr9c10.qb)=0 v(xtile.xr9c11.q)=0 v(xtile.xr9c11.qb)={vdd}
+ v(xtile.xr9c12.q)={vdd} v(xtile.xr9c12.qb)=0 v(xtile.xr9c13.q)=0 v(xtile.xr9c13.qb)={vdd} v(xtile.xr9c14.q)={vdd} v(xtile.xr9c14.qb)=0
+ v(xtile.xr9c15.q)=0 v(xtile.xr9c15.qb)={vdd}
.ic v(xtile.xr10c0.q)=0 v(xtile.xr10c0.qb)={vdd} v(xtile.xr10c1.q)={vdd} v(xtile.xr10c1.qb)=0 v(xtile.xr10c2.q)=0 v(xtile.xr10c2.qb)={vdd}
+ v(xtile.xr10c3.q)={vdd} v(xtile.xr10c3.qb)=0 v(xtile.xr10c4.q)=0 v(xtile.xr10c4.qb)={vdd} v(xtile.xr10c5.q)={vdd} v(xtile.xr10c5.qb)=0
+ v(xtile.xr10c6.q)=0 v(xtile.xr10c6.qb)={vdd} v(xtile.xr10c7.q)={vdd} v(xtile.xr10c7.qb)=0 v(xtile.xr10c8.q)=0 v(xtile.xr10c8.qb)={vdd}
+ v(xtile.xr10c9.q)={vdd} v(xtile.xr10c9.qb)=0 v(xtile.xr10c10.q)=0 v(xtile.xr10c10.qb)={vdd} v(xtile.xr10c11.q)={vdd} v(xtile.xr10c11.qb)=0
+ v(xtile.xr10c12.q)=0 v(xtile.xr10c12.qb)={vdd} v(xtile.xr10c13.q)={vdd} v(xtile.xr10c13.qb)=0 v(xtile.xr10c14.q)=0 v(xtile.xr10c14.qb)={vdd}
+ v(xtile.xr10c15.q)={vdd} v(xtile.xr10c15.qb)=0
.ic v(xtile.xr11c0.q)={vdd} v(xtile.xr11c0.qb)=0 v(xtile.xr11c1.q)=0 v(xtile.xr11c1.qb)={vdd} v(xtile.xr11c2.q)={vdd} v(xtile.xr11c2.qb)=0
+ v(xtile.xr11c3.q)=0 v(xtile.xr11c3.qb)={vdd} v(xtile.xr11c4.q)={vdd} v(xtile.xr11c4.qb)=0 v(xtile.xr11c5.q)=0 v(xtile.xr11c5.qb)={vdd}
+ v(xtile.xr11c6.q)={vdd} v(xtile.xr11c6.qb)=0 v(xtile.xr11c7.q)=0 v(xtile.xr11c7.qb)={vdd} v(xtile.xr11c8.q)={vdd} v(xtile.xr11c8.qb)=0
+ v(xtile.xr11c9.q)=0 v(xtile.xr11c9.qb)={vdd} v(xtile.xr11c10.q)={vdd} v(xtile.xr11c10.qb)=0 v(xtile.xr11c11.q)=0 v(xtile.xr11c11.qb)={vdd}
+ v(xtile.xr11c12.q)={vdd} v(xtile.xr11c12.qb)=0 v(xtile.xr11c13.q)=0 v(xtile.xr11c13.qb)={vdd} v(xtile.xr11c14.q)={vdd} v(xtile.xr11c14.qb)=0
+ v(xtile.xr11c15.q)=0 v(xtile.xr11c15.qb)={vdd}
.ic v(xtile.xr12c0.q)=0 v(xtile.xr12c0.qb)={vdd} v(xtile.xr12c1.q)={vdd} v(xtile.xr12c1.qb)=0 v(xtile.xr12c2.q)=0 v(xtile.xr12c2.qb)={vdd}
+ v(xtile.xr12c3.q)={vdd} v(xtile.xr12c3.qb)=0 v(xtile.xr12c4.q)=0 v(xtile.xr12c4.qb)={vdd} v(xtile.xr12c5.q)={vdd} v(xtile.xr12c5.qb)=0
+ v(xtile.xr12c6.q)=0 v(xtile.xr12c6.qb)={vdd} v(xtile.xr12c7.q)={vdd} v(xtile.xr12c7.qb)=0 v(xtile.xr12c8.q)=0 v(xtile.xr12c8.qb)={vdd}
+ v(xtile.xr12c9.q)={vdd} v(xtile.xr12c9.qb)=0 v(xtile.xr12c10.q)=0 v(xtile.xr12c10.qb)={vdd} v(xtile.xr12c11.q)={vdd} v(xtile.xr12c11.qb)=0
+ v(xtile.xr12c12.q)=0 v(xtile.xr12c12.qb)={vdd} v(xtile.xr12c13.q)={vdd} v(xtile.xr12c13.qb)=0 v(xtile.xr12c14.q)=0 v(xtile.xr12c14.qb)={vdd}
+ v(xtile.xr12c15.q)={vdd} v(xtile.xr12c15.qb)=0
.ic v(xtile.xr13c0.q)={vdd} v(xtile.xr13c0.qb)=0 v(xtile.xr13c1.q)=0 v(xtile.xr13c1.qb)={vdd} v(xtile.xr13c2.q)={vdd} v(xtile.xr13c2.qb)=0
+ v(xtile.xr13c3.q)=0 v(xtile.xr13c3.qb)={vdd} v(xtile.xr13c4.q)={vdd} v(xtile.xr13c4.qb)=0 v(xtile.xr13c5.q)=0 v(xtile.xr13c5.qb)={vdd}
+ v(xtile.xr13c6.q)={vdd} v(xtile.xr13c6.qb)=0 v(xtile.xr13c7.q)=0 v(xtile.xr13c7.qb)={vdd} v(xtile.xr13c8.q)={vdd} v(xtile.xr13c8.qb)=0
+ v(xtile.xr13c9.q)=0 v(xtile.xr13c9.qb)={vdd} v(xtile.xr13c10.q)={vdd} v(xtile.xr13c10.qb)=0 v(xtile.xr13c11.q)=0 v(xtile.xr13c11.qb)={vdd}
+ v(xtile.xr13c12.q)={vdd} v(xtile.xr13c12.qb)=0 v(xtile.xr13c13.q)=0 v(xtile.xr13c13.qb)={vdd} v(xtile.xr13c14.q)={vdd} v(xtile.xr13c14.qb)=0
+ v(xtile.xr13c15.q)=0 v(xtile.xr13c15.qb)={vdd}
.ic v(xtile.xr14c0.q)=0 v(xtile.xr14c0.qb)={vdd} v(xtile.xr14c1.q)={vdd} v(xtile.xr14c1.qb)=0 v(xtile.xr14c2.q)=0 v(xtile.xr14c2.qb)={vdd}
+ v(xtile.xr14c3.q)={vdd} v(xtile.xr14c3.qb)=0 v(xtile.xr14c4.q)=0 v(xtile.xr14c4.qb)={vdd} v(xtile.xr14c5.q)={vdd} v(xtile.xr14c5.qb)=0
+ v(xtile.xr14c6.q)=0 v(xtile.xr14c6.qb)={vdd} v(xtile.xr14c7.q)={vdd} v(xtile.xr14c7.qb)=0 v(xtile.xr14c8.q)=0 v(xtile.xr14c8.qb)={vdd}
+ v(xtile.xr14c9.q)={vdd} v(xtile.xr14c9.qb)=0 v(xtile.xr14c10.q)=0 v(xtile.xr14c10.qb)={vdd} v(xtile.xr14c11.q)={vdd} v(xtile.xr14c11.qb)=0
+ v(xtile.xr14c12.q)=0 v(xtile.xr14c12.qb)={vdd} v(xtile.xr14c13.q)={vdd} v(xtile.xr14c13.qb)=0 v(xtile.xr14c14.q)=0 v(xtile.xr14c14.qb)={vdd}
+ v(xtile.xr14c15.q)={vdd} v(xtile.xr14c15.qb)=0
.ic v(xtile.xr15c0.q)={vdd} v(xtile.xr15c0.qb)=0 v(xtile.xr15c1.q)=0 v(xtile.xr15c1.qb)={vdd} v(xtile.xr15c2.q)={vdd} v(xtile.xr15c2.qb)=0
+ v(xtile.xr15c3.q)=0 v(xtile.xr15c3.qb)={vdd} v(xtile.xr15c4.q)={vdd} v(xtile.xr15c4.qb)=0 v(xtile.xr15c5.q)=0 v(xtile.xr15c5.qb)={vdd}
+ v(xtile.xr15c6.q)={vdd} v(xtile.xr15c6.qb)=0 v(xtile.xr15c7.q)=0 v(xtile.xr15c7.qb)={vdd} v(xtile.xr15c8.q)={vdd} v(xtile.xr15c8.qb)=0
+ v(xtile.xr15c9.q)=0 v(xtile.xr15c9.qb)={vdd} v(xtile.xr15c10.q)={vdd} v(xtile.xr15c10.qb)=0 v(xtile.xr15c11.q)=0 v(xtile.xr15c11.qb)={vdd}
+ v(xtile.xr15c12.q)={vdd} v(xtile.xr15c12.qb)=0 v(xtile.xr15c13.q)=0 v(xtile.xr15c13.qb)={vdd} v(xtile.xr15c14.q)={vdd} v(xtile.xr15c14.qb)=0
+ v(xtile.xr15c15.q)=0 v(xtile.xr15c15.qb)={vdd}

.csparam half_supply = {vdd/2}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0

save rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
tran 25n 9.75u

* RBL at 225 ns into each read cycle, against half the supply
* A cell that stores 0 discharges its RBL, so a high RBL reads 1. The
* checkerboard holds 1 where row plus column is even. The waveforms are put on
* the 25 ns grid, ten points a cycle, so each capture is one sample.
linearize
let bit_errors = 0
let pass = 0
while pass < 2
  let row = 0
  while row < 16
    let sample = (5 + 18 * pass + row) * 10 + 9
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let sum = pass + row + $column
      let expected = 1 - (sum - 2 * floor(sum / 2))
      let bit = v(rbl$column)[sample] gt half_supply
      let bit_errors = bit_errors + (bit ne expected)
    end
    let row = row + 1
  end
  let pass = pass + 1
end
print bit_errors

rusage all
.endc

.end
