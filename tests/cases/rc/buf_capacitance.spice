* jw_buf_9, in the form of signoff's capacitance netlist, written for tests/test_rc.py
.subckt jw_buf_9 A Y VDD VSS
X0 mid A VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.45u l=0.13u pre_layout=0
X1 mid A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X2 Y mid VDD VDD sg13_lv_pmos ad=0.2p pd=2.1u as=0.2p ps=2.1u w=0.9u l=0.13u pre_layout=0
X3 VSS mid Y VSS sg13_lv_nmos ad=0.15p pd=1.7u as=0.15p ps=1.7u w=0.6u l=0.13u pre_layout=0
Cw0 A VSS 5.5e-17
Cw1 mid VDD 1.25e-16
Cw2 mid VSS 1.5e-16
Cw3 VSS Y 2.5e-16
.ends jw_buf_9
