* ==============================================================================
* inlatch.sp -- positive-edge input flip-flop on the periphery rail
* ==============================================================================

* Devices use L=0.18u, except the output pull-down. NMOS at 0.13u carry less
* than half the current at 0.55 V, and longer ones leak more.

.subckt inlatch D CLK SET Q VDDP VSS

* local clock
* pull-ups doubled so ck trails CLK by 3 ns at ss, inside the hold limit
Xckbp  ckb  CLK  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xckbn  ckb  CLK  VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xckp   ck   ckb  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u pd=1.2u
Xckn   ck   ckb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* master, open while CLK is low
Xmtn   D    ckb  m    VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmtp   D    ck   m    VDDP sg13_lv_pmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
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
