* jw_inv_1 after a cell whose name starts the same
.subckt jw_inv_10 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends jw_inv_10
.subckt jw_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends jw_inv_1
