* jw_gasp64_rails: a transistor whose channel joins VDD and VSS
.SUBCKT jw_gasp64_rails mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MX VDD pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
.ENDS
