* jw_gasp64_sloop6: the 6/4 stage with a second inverter after I4, so the succ loop has 6 gates
.SUBCKT jw_gasp64_sloop6 mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u
MI1P pred_bar pred VDD VDD sg13_lv_pmos w=0.36u l=0.13u
MN1 go pred_bar VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MN2 go succ VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MN3 go mc VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MNP1 nor_a mc VDD VDD sg13_lv_pmos w=0.93u l=0.13u
MNP2 nor_b succ nor_a VDD sg13_lv_pmos w=0.93u l=0.13u
MNP3 go pred_bar nor_b VDD sg13_lv_pmos w=0.93u l=0.13u
MI2N go_bar go VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MI2P go_bar go VDD VDD sg13_lv_pmos w=0.54u l=0.13u
MI3N fire go_bar VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MI3P fire go_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u
MI4N fire_bar fire VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MI4P fire_bar fire VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MIYN fire_buf fire_bar VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MIYP fire_buf fire_bar VDD VDD sg13_lv_pmos w=0.55u l=0.13u
MP succ fire_buf VDD VDD sg13_lv_pmos w=2.4u l=0.13u
MD pred fire VSS VSS sg13_lv_nmos w=1.6u l=0.13u
MKIN succ_bar succ VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MKIP succ_bar succ VDD VDD sg13_lv_pmos w=0.22u l=0.13u
MKH1 keep_high pred_bar VDD VDD sg13_lv_pmos w=0.15u l=0.35u
MKH2 pred go keep_high VDD sg13_lv_pmos w=0.15u l=0.35u
MKL1 keep_low succ_bar VSS VSS sg13_lv_nmos w=0.15u l=0.35u
MKL2 succ go_bar keep_low VSS sg13_lv_nmos w=0.15u l=0.35u
MMC pred mc VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
