* jw_gasp64_commacall: an extracted device with a comma between parameters that the check does not
* read, which ngspice refuses in a subcircuit call
.subckt jw_gasp64_commacall mc fire pred succ VDD VSS
X0 pred_bar pred VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u, as=0.1p ps=1.2u w=0.45u
+ l=0.13u pre_layout=0
.ends jw_gasp64_commacall
