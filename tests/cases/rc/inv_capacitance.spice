* jw_inv_9, in the form of signoff's capacitance netlist, written for tests/test_rc.py
.subckt jw_inv_9 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1.882e-17
Cw1 A VSS 5.237e-17
Cw2 A Y 3.898e-17
Cw3 VDD VSS 7.36e-18
Cw4 VDD Y 1.2265e-16
Cw5 VSS Y 9.41e-17
.ends jw_inv_9
