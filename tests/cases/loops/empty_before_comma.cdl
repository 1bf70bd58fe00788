* jw_gasp64_emptycomma: a width with no value before its comma, which ngspice refuses
.SUBCKT jw_gasp64_emptycomma mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24u, l=0.13u, ng=1, m=1
MI1P pred_bar pred VDD VDD sg13_lv_pmos w=,l=0.13u ng=1 m=1
.ENDS
