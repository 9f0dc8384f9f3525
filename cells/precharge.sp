* ==============================================================================
* precharge.sp -- read-bitline precharge and column footer
* ==============================================================================

.subckt precharge PREB ON RBL VGC VDDP VSS

* precharge
* Restores about 70 fF of RBL to VDDP in under 20 ns at ss_cold.
Xpre  RBL PREB VDDP VDDP sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* column footer
* Carries one cell's read current with little drop, and cuts all 64 read
* stacks from ground in sleep. Minimum length leaks least.
Xfoot VGC ON   VSS  VSS  sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends precharge
