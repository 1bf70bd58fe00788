* jw_gasp91_hl with one inverter fewer in the pred chain: I3 left out, G4 takes pred_2
* A copy of the CDL of jw_gasp91_hl with MI3N and MI3P left out.
.SUBCKT jw_gasp91_hl mc fire pred succ VDD VSS
*.PININFO mc:I fire:O pred:B succ:B VDD:B VSS:B
MI1N pred_1 pred VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MI1P pred_1 pred VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MI2N pred_2 pred_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MI2P pred_2 pred_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MG4NA pred_4 pred_2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MG4NB pred_4 mc VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MG4PA pred_4 pred_2 g4_stack VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MG4PB g4_stack mc VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MANDNA go_bar succ and_stack VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MANDNB and_stack pred_4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MANDPA go_bar succ VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MANDPB go_bar pred_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MD1 pred succ drain VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
MD2 drain pred_4 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
MI6N fire go_bar VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MI6P fire go_bar VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MI7N fire_bar fire VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MI7P fire_bar fire VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MI8N fill fire_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MI8P fill fire_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MF succ fill VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MMC pred mc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MKIN succ_bar succ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MKIP succ_bar succ VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
MKS1 keep_succ succ_bar VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKS2 succ fire keep_succ VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKP1 keep_pred_1 mc VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKP2 keep_pred_2 pred_1 keep_pred_1 VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
MKP3 pred succ keep_pred_2 VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
.ENDS
