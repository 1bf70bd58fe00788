* jw_inv_9: an inverter, a cell that has no loop counts
.SUBCKT jw_inv_9 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.24u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ENDS
