* jw_gasp64_cap, in the form of an extracted netlist, with a capacitor that has no value
.subckt jw_gasp64_cap mc fire pred succ VDD VSS
X0 pred_bar pred VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
Cw0 pred VSS
.ends jw_gasp64_cap
