* ==============================================================================
* inlatch.sp -- positive-edge input flip-flop on the periphery rail
* ==============================================================================

* Devices use L=0.18u, except the output pull-down, the set devices and the
* input delay. NMOS at 0.13u carry less than half the current at 0.55 V, and
* longer ones leak more.

.subckt inlatch D CLK SET Q VDDP VSS

* local clock
* pull-ups doubled against the weaker PMOS
Xckbp  ckb  CLK  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xckbn  ckb  CLK  VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xckp   ck   ckb  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xckn   ck   ckb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* input delay
* The macro's clock reaches the master up to 26 ns after the pin edge at
* ss_cold, and the pins may change 5 ns after it. D is delayed by two stacked
* inverters of the kit clock buffer's length, so the delay follows the clock
* over the corners (27 ns at ss_cold, 1.2 ns at ff_hot).
* four in series, the delay of about eight inverters
Xd1p1  d1p1 D    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1p2  d1p2 D    d1p1 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1p3  d1p3 D    d1p2 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1p4  dl   D    d1p3 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1n4  dl   D    d1n3 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1n3  d1n3 D    d1n2 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1n2  d1n2 D    d1n1 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd1n1  d1n1 D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* second stage alike, so both edges of D see one stack of each type
Xd2p1  d2p1 dl   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2p2  d2p2 dl   d2p1 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2p3  d2p3 dl   d2p2 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2p4  dd   dl   d2p3 VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2n4  dd   dl   d2n3 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2n3  d2n3 dl   d2n2 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2n2  d2n2 dl   d2n1 VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xd2n1  d2n1 dl   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* master, open while CLK is low
Xmtn   dd   ckb  m    VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmtp   dd   ck   m    VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* pull-up doubled, it charges sb through the slave pass gate
Xmip   mb   m    VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xmin   mb   m    VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmfp1  mfp  mb   VDDP VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmfp2  m    ckb  mfp  VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmfn2  m    ck   mfn  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmfn1  mfn  mb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* slave, open while CLK is high
Xstn   mb   ck   sb   VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* doubled, it passes the rising sb that makes Q fall
Xstp   mb   ckb  sb   VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xsip   s    sb   VDDP VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsin   s    sb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsfp1  sfp  s    VDDP VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsfp2  sb   ck   sfp  VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsfn2  sb   ckb  sfn  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsfn1  sfn  s    VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* output
* 10 fF to half supply within 10 ns of CLK at ss, either edge
Xqp    Q    sb   VDDP VDDP sg13_lv_pmos w=0.6u  l=0.18u as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
Xqn    Q    sb   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.25u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u

* asynchronous set
* Driven from the VDD domain while VDDP may still be ramping, so each device
* overpowers the master inverter and the slave pass gate at any VDDP.
Xsetm  mb   SET  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u pd=1.8u
Xsets  sb   SET  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u pd=1.8u

.ends
