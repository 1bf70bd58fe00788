* jw_gasp64_garbled_value, in the form of an extracted netlist with resistance: a resistor whose value has a stray letter
.subckt jw_gasp64_garbled_value mc fire pred succ VDD VSS
X0 pred_bar pred__a_21_54t0 VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
R0 pred pred__a_21_54t0 12.5q
.ends jw_gasp64_garbled_value
