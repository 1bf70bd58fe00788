* jw_gasp64_shorted, in the form of an extracted netlist with resistance: a transistor whose drain and source are pieces of fire
.subckt jw_gasp64_shorted mc fire pred succ VDD VSS
X0 fire__a_813_370t0 go_bar fire__a_813_370t1 VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.7u l=0.13u
Rw0 fire fire__a_813_370t0 6.1
Rw1 fire__a_813_370t1 fire 5
.ends jw_gasp64_shorted
