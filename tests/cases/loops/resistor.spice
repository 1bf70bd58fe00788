* jw_gasp64_resistor, in the form of an extracted netlist with resistance: a drain on a piece of pred_bar
.subckt jw_gasp64_resistor mc fire pred succ VDD VSS
X0 pred_bar__a_21_54t0 pred VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
R0 pred_bar pred_bar__a_21_54t0 12.5
.ends jw_gasp64_resistor
