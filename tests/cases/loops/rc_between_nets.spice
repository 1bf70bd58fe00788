* jw_gasp64_nets, in the form of an extracted netlist with resistance: a resistor between the nets pred_bar and go_bar
.subckt jw_gasp64_nets mc fire pred succ VDD VSS
X0 pred_bar pred VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.36u l=0.13u
X1 go_bar go VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u
Rw0 go_bar pred_bar 3.3
.ends jw_gasp64_nets
