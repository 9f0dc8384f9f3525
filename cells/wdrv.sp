* ==============================================================================
* wdrv.sp -- write driver for one column
* ==============================================================================
* WBL and WBLB both sit high when WE is low. Data and enable pass two and
* three gates before the drivers, so the bitlines move only after the write
* wordline, which falls one gate after the clock, is low.
* The write must also finish in the slowest of 30 fixed-seed mismatch cells at
* sf_cold and ss_cold within the 125 ns wordline pulse. That run is not built
* yet and stands in the pending list (write_mismatch).

.subckt wdrv D WE WBL WBLB VDDP VSS

* data delay, three stages
Xd1p  d1  D   VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xd1n  d1  D   VSS  VSS  sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xd2p  d2  d1  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xd2n  d2  d1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xd3p  d3  d2  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xd3n  d3  d2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* enable delay, two stages
Xe1p  e1  WE  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xe1n  e1  WE  VSS  VSS  sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xe2p  e2  e1  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xe2n  e2  e1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* WBL = not (WE and not D)
* The NMOS stack holds a bitline low against a cell's pull-up through its
* write access device, with a wide margin at sf_cold.
Xbp1  WBL  e2  VDDP VDDP sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xbp2  WBL  d3  VDDP VDDP sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xbn1  WBL  e2  nb   VSS  sg13_lv_nmos w=1u l=0.18u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xbn2  nb   d3  VSS  VSS  sg13_lv_nmos w=1u l=0.18u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* WBLB = not (WE and D)
Xcp1  WBLB e2  VDDP VDDP sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcp2  WBLB d2  VDDP VDDP sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcn1  WBLB e2  nc   VSS  sg13_lv_nmos w=1u l=0.18u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcn2  nc   d2  VSS  VSS  sg13_lv_nmos w=1u l=0.18u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends wdrv
