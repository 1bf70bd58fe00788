* jw_gasp64_port_piece, in the form of an extracted netlist with resistance: an inverter on pieces of pred and the rails
.subckt jw_gasp64_port_piece mc fire pred succ VDD VSS
X0 pred_bar pred__a_21_54t0 VDD__a_21_280t1 VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
X1 pred_bar pred__a_21_54t1 VSS__a_21_54t0 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.24u l=0.13u
Rw0 pred pred__a_21_54t0 15.2
Rw1 pred__a_21_54t1 pred 1m
Rw2 VDD VDD__a_21_280t1 3.1
Rw3 VSS__a_21_54t0 VSS 2.9
Cw0 pred VSS 1.5e-17
Cw1 pred__a_21_54t0 VSS 4e-18
.ends jw_gasp64_port_piece
