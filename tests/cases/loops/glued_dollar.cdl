* jw_gasp64_glued: a $ glued to a number, which ngspice does not read as a comment
.SUBCKT jw_gasp64_glued mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos w=0.36u l=0.13u$tight
.ENDS
