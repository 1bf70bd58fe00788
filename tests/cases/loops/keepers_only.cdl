* jw_gasp64_weakdrain: the 6/4 stage with D and the clear device at keeper size: pred has keepers on both sides
.SUBCKT jw_gasp64_weakdrain mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1 go pred_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN2 go succ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN3 go mc VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNP1 nor_a mc VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNP2 nor_b pred_bar nor_a VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNP3 go succ nor_b VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MI2N go_bar go VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MI2P go_bar go VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MI3N fire go_bar VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MI3P fire go_bar VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MI4N fire_bar fire VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MI4P fire_bar fire VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
MP succ fire_bar VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MD pred fire VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
MKIN succ_bar succ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MKIP succ_bar succ VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
MKH1 keep_high pred_bar VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKH2 pred go keep_high VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKL1 keep_low succ_bar VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
MKL2 succ go_bar keep_low VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
MMC pred mc VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
.ENDS
