* jw_gasp64_chain, in the form of an extracted netlist with resistance: a drain three pieces from fire
.subckt jw_gasp64_chain mc fire pred succ VDD VSS
X0 fire__a_813_370t2 go_bar VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.7u l=0.13u
Rw0 fire__a_813_370t1 fire__a_813_370t2 4.4
Rw1 fire fire__a_813_370t0 6.1
Rw2 fire__a_813_370t0 fire__a_813_370t1 5
.ends jw_gasp64_chain
