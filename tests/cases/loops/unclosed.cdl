* jw_gasp64_unclosed: a subcircuit without .ENDS
.SUBCKT jw_gasp64_unclosed mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
