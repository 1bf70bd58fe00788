* jw_gasp64_ports, in the form of an extracted netlist with resistance: a resistor between the ports pred and succ
.subckt jw_gasp64_ports mc fire pred succ VDD VSS
X0 pred_bar pred__a_21_54t0 VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
Rw0 pred pred__a_21_54t0 15.2
Rw1 pred succ 12.5
.ends jw_gasp64_ports
