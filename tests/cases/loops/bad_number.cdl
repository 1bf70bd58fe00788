* jw_gasp64_badnumber: a width with a unit that SPICE does not have
.SUBCKT jw_gasp64_badnumber mc fire pred succ VDD VSS
MI1N pred_bar pred VSS VSS sg13_lv_nmos w=0.24q l=0.13u ng=1 m=1
.ENDS
