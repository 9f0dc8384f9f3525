* ==============================================================================
* bitcell.sp -- decoupled 10-T bit cell
* ==============================================================================
* Junction areas assume a 0.3 um diffusion extension (as = ad = W * 0.3 um).

.subckt bitcell WWL WBL WBLB RWL RBL VGC VDDM VNW VSS

* storage core
* Minimum length, because the reverse short-channel effect makes 0.13 um the
* least leaky NMOS; 0.3 um of width keeps the threshold sigma near 20 mV.
Xpd_q   q   qb VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
Xpd_qb  qb  q  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* Long and narrow, so the pull-up leaks little and loses to the write access.
Xpu_q   q   qb VDDM VNW sg13_lv_pmos w=0.15u l=0.5u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
Xpu_qb  qb  q  VDDM VNW sg13_lv_pmos w=0.15u l=0.5u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u

* write access
* 0.18 um is 2.3 times stronger than 0.13 um for 2.3 times the leakage.
Xwa_q   WBL  WWL q  VSS sg13_lv_nmos w=0.2u  l=0.18u as=0.06p  ad=0.06p  ps=1.0u  pd=1.0u
Xwa_qb  WBLB WWL qb VSS sg13_lv_nmos w=0.2u  l=0.18u as=0.06p  ad=0.06p  ps=1.0u  pd=1.0u

* read port
* A cell holding 0 (qb high) discharges RBL. The keeper holds x at VDDM in
* every unaccessed cell, so leakage through the access device always flows
* into RBL, whatever the cell stores.
Xra     RBL  RWL x   VSS sg13_lv_nmos w=0.5u  l=0.25u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
Xrd     x    qb  y   VSS sg13_lv_nmos w=0.5u  l=0.25u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
Xrf     y    RWL VGC VSS sg13_lv_nmos w=0.5u  l=0.25u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
Xrk     x    RWL VDDM VNW sg13_lv_pmos w=0.15u l=0.25u as=0.045p ad=0.045p ps=0.9u pd=0.9u

.ends bitcell
