* jw_gasp64_e with its ports continued on a second line
.subckt jw_gasp64_e mc fire pred
+ succ VDD VSS
X0 pred fire VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends jw_gasp64_e
