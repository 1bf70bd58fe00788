* jw_gasp64_cutsize: a continuation line whose size is behind a $ comment
.SUBCKT jw_gasp64_cutsize mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos
* the size
+ $ w=0.36u l=0.13u
+ ng=1 m=1
.ENDS
