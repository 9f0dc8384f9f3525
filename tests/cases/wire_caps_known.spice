* two lines of each kind with known capacitors, written for test_wire_caps.py
.subckt tile16 VSS VDDM VNW RWL0 RWL1 WWL0 WWL1 RBL0 RBL1 WBL0 WBL1 WBLB0 WBLB1 VGC0 VGC1
C0 RWL0 VSS 16f
C1 RWL1 VSS 8f
C2 RWL0 WWL0 1.6e-14
C3 WWL1 VDDM 32f
C4 RBL0 VSS 0.016p
C5 RBL1 VNW 16f
C6 WBL0 VSS 16f
C7 WBL1 VSS 16f
C8 WBLB0 VSS 16f
C9 WBLB1 VSS 16f
C10 VGC0 VSS 16f
C11 VGC1 VSS 16f
C12 x0_q x0_qb 5f
X0 x0_q x0_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tile16
