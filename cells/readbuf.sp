* ==============================================================================
* readbuf.sp -- read buffer with 3-bit pull-down trim
* ==============================================================================
* Every pull-down leg is the same unit, so the trip point falls
* monotonically with the code. The legs' enable switches sit at the foot of
* each leg.

.subckt readbuf RBL T0 T1 T2 OUT VDDP VSS

* pull-up
* Sized so that the code range spans the midpoint of the RBL swing at tt.
Xpu    OUT RBL VDDP VDDP sg13_lv_pmos w=3u l=0.25u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* base leg, always enabled
* Minimum length is the weakest NMOS here, so code 0 sits highest and the
* range widens to about 80 mV at tt.
Xbase  OUT  RBL  nbase VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xbsw   nbase VDDP VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* trim legs, one for T0, two for T1, four for T2
Xleg0  OUT RBL n0 VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw0   n0  T0  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg1a OUT RBL n1a VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw1a  n1a T1  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg1b OUT RBL n1b VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw1b  n1b T1  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg2a OUT RBL n2a VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw2a  n2a T2  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg2b OUT RBL n2b VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw2b  n2b T2  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg2c OUT RBL n2c VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw2c  n2c T2  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xleg2d OUT RBL n2d VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xsw2d  n2d T2  VSS VSS sg13_lv_nmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u

.ends readbuf
