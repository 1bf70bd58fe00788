+ w=0.24u l=0.13u
* jw_gasp64_stray: a continuation line before any line it could continue
.SUBCKT jw_gasp64_stray mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
.ENDS
