* a netlist of jw_inv_10 alone, without jw_inv_1
.subckt jw_inv_10 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends jw_inv_10
