* jw_gasp64_pieces, in the form of an extracted netlist with resistance: a resistor between a piece of pred and a piece of succ
.subckt jw_gasp64_pieces mc fire pred succ VDD VSS
X0 pred_bar pred__a_21_54t0 VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
X1 succ_bar succ__a_1154_54t0 VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.22u l=0.13u
Rw0 pred pred__a_21_54t0 15.2
Rw1 succ succ__a_1154_54t0 9.8
Rw2 pred__a_21_54t0 succ__a_1154_54t0 7.5
.ends jw_gasp64_pieces
