* jw_gasp64_nowidth: a device without w
.SUBCKT jw_gasp64_nowidth mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos l=0.13u ng=1 m=1
.ENDS
