* ==============================================================================
* outlatch.sp -- output flip-flop closed by the replica strobe
* ==============================================================================
* Edge-triggered on the rising strobe, so Q changes at most once a read and
* never follows RBL while it is precharged. Static in both stages, because Q
* is held across many write cycles.

.subckt outlatch D STROBE Q VDDP VSS

* strobe phases
Xcbp  sb_n STROBE VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcbn  sb_n STROBE VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcip  st   sb_n   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcin  st   sb_n   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* master, open while STROBE is low
Xm1n  D    sb_n m    VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xm1p  D    st   m    VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmip  mb   m    VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xmin  mb   m    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Weak feedback, so D overwrites the master without a fight.
Xmfp  mf   mb   VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmfn  mf   mb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xm2n  mf   st   m    VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xm2p  mf   sb_n m    VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* slave, open while STROBE is high
Xs1n  mb   st   sb   VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xs1p  mb   sb_n sb   VDDP sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsip  Q    sb   VDDP VDDP sg13_lv_pmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsin  Q    sb   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.18u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsfp  sf   Q    VDDP VDDP sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsfn  sf   Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xs2n  sf   sb_n sb   VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xs2p  sf   st   sb   VDDP sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* power-up preference
* Gate capacitance from mb and sb to VDDP lifts both as the periphery rail
* ramps, so the flip-flop wakes up holding 0 instead of sitting metastable.
Xpmb  VDDP mb   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.3u  as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xpsb  VDDP sb   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.3u  as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends outlatch
