* jw_gasp64_longfirst: the 6/4 stage after longer loops and paths of inverters
.SUBCKT jw_gasp64_longfirst mc fire pred succ VDD VSS
* a loop through pred of 7 gates
MA1 a1 pred VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA1P a1 pred VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA2 a2 a1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA2P a2 a1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA3 a3 a2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA3P a3 a2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA4 a4 a3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA4P a4 a3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA5 a5 a4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA5P a5 a4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA6 a6 a5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MA6P a6 a5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MA7 pred a6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* a loop through succ of 7 gates
MS1 s1 succ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS1P s1 succ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS2 s2 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS2P s2 s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS3 s3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS3P s3 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS4 s4 s3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS4P s4 s3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS5 s5 s4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS5P s5 s4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS6 s6 s5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MS6P s6 s5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MS7 succ s6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* a forward path of 8 gates
MB1 b1 pred VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB1P b1 pred VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB2 b2 b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB2P b2 b1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB3 b3 b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB3P b3 b2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB4 b4 b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB4P b4 b3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB5 b5 b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB5P b5 b4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB6 b6 b5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB6P b6 b5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB7 b7 b6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MB7P b7 b6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MB8 succ b7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* a reverse path of 6 gates
MC1 c1 succ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MC1P c1 succ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MC2 c2 c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MC2P c2 c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MC3 c3 c2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MC3P c3 c2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MC4 c4 c3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MC4P c4 c3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MC5 c5 c4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MC5P c5 c4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MC6 pred c5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN1 go pred_bar VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
MN2 go succ VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
MN3 go mc VSS VSS sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1
MNP1 nor_a mc VDD VDD sg13_lv_pmos w=0.93u l=0.13u ng=1 m=1
MNP2 nor_b succ nor_a VDD sg13_lv_pmos w=0.93u l=0.13u ng=1 m=1
MNP3 go pred_bar nor_b VDD sg13_lv_pmos w=0.93u l=0.13u ng=1 m=1
MI2N go_bar go VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MI2P go_bar go VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 m=1
MI3N fire go_bar VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MI3P fire go_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MI4N fire_bar fire VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MI4P fire_bar fire VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP succ fire_bar VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
MD pred fire VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
MKIN succ_bar succ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MKIP succ_bar succ VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
MKH1 keep_high pred_bar VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKH2 pred go keep_high VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKL1 keep_low succ_bar VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
MKL2 succ go_bar keep_low VSS sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
MMC pred mc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS
