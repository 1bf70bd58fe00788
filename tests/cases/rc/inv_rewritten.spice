* the rewrite of inv_magic.spice with inv_capacitance.spice, after its two header lines, written for tests/test_rc.py
.subckt jw_inv_9 A Y VDD VSS
X0 Y__t1 A__t0 VDD__t0 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y__t0 A__t0 VSS__t0 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
R0 VSS VSS__t0 9.10954
R1 Y__n0 Y__t0 8.44296
R2 Y__n0 Y__t1 6.83465
R3 Y Y__n0 0.206452
R4 VDD VDD__t0 6.38741
R5 A A__t0 15.3614
Cw0 A VDD 1.882e-17
Cw1 A VSS 5.237e-17
Cw2 A Y 3.898e-17
Cw3 VDD VSS 7.36e-18
Cw4 VDD Y 1.2265e-16
Cw5 VSS Y 9.41e-17
.ends jw_inv_9
