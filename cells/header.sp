* ==============================================================================
* header.sp -- array header pair, periphery switch, interlock
* ==============================================================================
* The interlock and the drivers run on VDD, which stays up in sleep. Each
* header gate is released only after the other gate has been seen high
* through two inverters, so P_act and P_ret are never on together.

.subckt header ACTB RETB PERB VDD VRET VDDM VDDP VSS

* request inverters
Xrai_p act  ACTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xrai_n act  ACTB VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xrri_p ret  RETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xrri_n ret  RETB VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* P_act side: gate_act low only when act is requested and P_ret is seen off
Xna_p1 na   act      VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xna_p2 na   ret_seen VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xna_n1 na   act      na1 VSS sg13_lv_nmos w=0.6u l=0.18u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xna_n2 na1  ret_seen VSS VSS sg13_lv_nmos w=0.6u l=0.18u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xda1_p da1  na       VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xda1_n da1  na       VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* Drives about 25 fF of P_act gate.
Xda2_p gate_act da1  VDD VDD sg13_lv_pmos w=2u   l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xda2_n gate_act da1  VSS VSS sg13_lv_nmos w=1u   l=0.18u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xsa1_p sa1  gate_act VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsa1_n sa1  gate_act VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsa2_p act_seen sa1  VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsa2_n act_seen sa1  VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* P_ret side, the mirror image
Xnr_p1 nr   ret      VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xnr_p2 nr   act_seen VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xnr_n1 nr   ret      nr1 VSS sg13_lv_nmos w=0.6u l=0.18u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xnr_n2 nr1  act_seen VSS VSS sg13_lv_nmos w=0.6u l=0.18u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xdr1_p dr1  nr       VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xdr1_n dr1  nr       VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xdr2_p gate_ret dr1  VDD VDD sg13_lv_pmos w=2u   l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
Xdr2_n gate_ret dr1  VSS VSS sg13_lv_nmos w=1u   l=0.18u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
Xsr1_p sr1  gate_ret VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsr1_n sr1  gate_ret VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsr2_p ret_seen sr1  VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xsr2_n ret_seen sr1  VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* periphery switch driver
Xdp1_p dp1  PERB     VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xdp1_n dp1  PERB     VSS VSS sg13_lv_nmos w=0.3u l=0.18u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xdp2_p gate_per dp1  VDD VDD sg13_lv_pmos w=3u   l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
Xdp2_n gate_per dp1  VSS VSS sg13_lv_nmos w=1.5u l=0.18u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* switches
* 0.25 um is the least leaky PMOS length that keeps most of the drive.
* P_per feeds every bitline recharge, so it is the widest.
Xp_act VDDM gate_act VDD  VDD sg13_lv_pmos w=10u l=0.25u ng=10 as=3p  ad=3p  ps=26u  pd=26u
Xp_ret VDDM gate_ret VRET VDD sg13_lv_pmos w=20u l=0.25u ng=20 as=6p  ad=6p  ps=52u  pd=52u
Xp_per VDDP gate_per VDD  VDD sg13_lv_pmos w=40u l=0.25u ng=40 as=12p ad=12p ps=104u pd=104u

* decoupling
* VDDM holds above 0.34 V through the dead time of the header swap.
Xdec_m VDDM VSS cap_cmim w=30u l=30u
Xdec_m2 VDDM VSS cap_cmim w=30u l=30u
Xdec_p VDDP VSS cap_cmim w=30u l=30u
Xdec_p2 VDDP VSS cap_cmim w=30u l=30u

.ends header
