* the rewrite of buf_magic.spice with buf_capacitance.spice, after its two header lines, written for tests/test_rc.py
.subckt jw_buf_9 A Y VDD VSS
X0 mid__t1 A__t0 VDD__t0 VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.45u l=0.13u pre_layout=0
X1 mid A__t0 VSS__t0 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X2 Y__t1 mid__t2 VDD__t1 VDD sg13_lv_pmos ad=0.2p pd=2.1u as=0.2p ps=2.1u w=0.9u l=0.13u pre_layout=0
X3 VSS__t1 mid__t2 Y__t0 VSS sg13_lv_nmos ad=0.15p pd=1.7u as=0.15p ps=1.7u w=0.6u l=0.13u pre_layout=0
R0 VSS VSS__t0 9.5
R1 VSS VSS__t1 8.5
R2 VDD VDD__t0 6.25
R3 VDD VDD__t1 7.25
R4 A A__t0 15.5
R5 mid mid__t2 32.25
R6 mid__t2 mid__t1 31.5
R7 Y Y__t0 8.75
R8 Y Y__t1 6.5
Cw0 A VSS 5.5e-17
Cw1 mid VDD 1.25e-16
Cw2 mid VSS 1.5e-16
Cw3 VSS Y 2.5e-16
.ends jw_buf_9
