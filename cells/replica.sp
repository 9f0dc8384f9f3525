* ==============================================================================
* replica.sp -- replica column, strobe, midpoint reference, trim compare
* ==============================================================================
* CLK is the read clock of the macro: high to precharge, low to evaluate in
* a read or trim cycle. Four read ports that always read 0 discharge a
* bitline loaded like four columns, so its fall tracks one cell on one
* column. The strobe and the compare flip-flop close on the same edge.

.subckt replica CAL CLK T0 T1 T2 STROBE CMP VDDP VSS

* clock phases
Xck1_p clkb CLK  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xck1_n clkb CLK  VSS  VSS  sg13_lv_nmos w=0.5u l=0.18u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xck2_p clkd clkb VDDP VDDP sg13_lv_pmos w=1u   l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xck2_n clkd clkb VSS  VSS  sg13_lv_nmos w=0.5u l=0.18u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* replica wordline
* One more gate than the clock path of the row decoder, and the load of a
* real RWL, so the replica starts no earlier than the far cell.
Xwl_p  rwl  clkd VDDP VDDP sg13_lv_pmos w=3u   l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
Xwl_n  rwl  clkd VSS  VSS  sg13_lv_nmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xwl_ln VSS  rwl  VSS  VSS  sg13_lv_nmos w=16u  l=0.25u as=4.8p  ad=4.8p  ps=41.6u pd=41.6u
Xwl_lp VDDP rwl  VDDP VDDP sg13_lv_pmos w=2.4u l=0.25u as=0.72p ad=0.72p ps=5.4u pd=5.4u
Cwl    rwl  VSS  10f

* replica precharge, four columns' worth
Xpre   rbl  clkb VDDP VDDP sg13_lv_pmos w=8u   l=0.13u as=2.4p  ad=2.4p  ps=16.6u pd=16.6u

* four read ports holding 0
Xa0 rbl rwl x0  VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xd0 x0  VDDP y0 VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xf0 y0  rwl vgc VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk0 x0  rwl VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xa1 rbl rwl x1  VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xd1 x1  VDDP y1 VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xf1 y1  rwl vgc VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk1 x1  rwl VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xa2 rbl rwl x2  VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xd2 x2  VDDP y2 VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xf2 y2  rwl vgc VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk2 x2  rwl VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xa3 rbl rwl x3  VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xd3 x3  VDDP y3 VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xf3 y3  rwl vgc VSS sg13_lv_nmos w=0.5u l=0.25u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xk3 x3  rwl VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xfoot  vgc  VDDP VSS  VSS  sg13_lv_nmos w=8u   l=0.13u as=2.4p  ad=2.4p  ps=16.6u pd=16.6u

* bitline load of four columns
* 252 unaccessed read ports, collapsed into one device whose source sits at
* the keeper level, so the replica carries the columns' full leakage.
Xload  rbl  VSS  VDDP VSS  sg13_lv_nmos w=126u l=0.25u as=37.8p ad=37.8p ps=403u pd=403u
Crbl   rbl  VSS  100f

* strobe
* The detector trips low, near 0.15 V, and three more gates wait for the
* weakest column before the flip-flops close.
Xdt_p  det  rbl  VDDP VDDP sg13_lv_pmos w=0.15u l=0.5u  as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xdt_n  det  rbl  VSS  VSS  sg13_lv_nmos w=1u    l=0.25u as=0.3p   ad=0.3p   ps=2.6u pd=2.6u
Xsd1_p sd1  det  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsd1_n sd1  det  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsd2_p sd2  sd1  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsd2_n sd2  sd1  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsd3_p sd3  sd2  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsd3_n sd3  sd2  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
* Drives the strobe inputs of sixteen output flip-flops and the compare.
Xsb_p  STROBE sd3 VDDP VDDP sg13_lv_pmos w=3u   l=0.13u as=0.9p   ad=0.9p   ps=6.6u pd=6.6u
Xsb_n  STROBE sd3 VSS  VSS  sg13_lv_nmos w=1.5u l=0.18u as=0.45p  ad=0.45p  ps=3.6u pd=3.6u

* midpoint reference
* mid is reset to VDDP during precharge and follows half of the replica
* bitline's fall through two equal capacitors, so at the strobe it sits at
* the midpoint of the high and low levels. Outside the search the reset
* stays on, so the replica buffer's input rests at VDDP and the buffer draws
* no current.
Xcal_p calb CAL  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xcal_n calb CAL  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xmg_p1 mg1  CLK  VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
Xmg_p2 mgate calb mg1 VDDP sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
Xmg_n1 mgate CLK  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xmg_n2 mgate calb VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xmid_r mid  mgate VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xcm_hi VDDP mid  cap_cmim w=5u l=5u
Xcm_lo mid  rbl  cap_cmim w=5u l=5u

* replica buffer, the same cell as the columns'
Xbuf   mid T0 T1 T2 rbuf VDDP VSS readbuf

* compare flip-flop
Xcmp   rbuf STROBE CMP VDDP VSS outlatch

.ends replica
