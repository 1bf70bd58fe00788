* jw_gasp64_unnamed, in the form of an extracted netlist with resistance: two pieces of go joined to no piece named go
.subckt jw_gasp64_unnamed mc fire pred succ VDD VSS
X0 go__a_688_370t1 succ VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1.2u l=0.13u
X1 go__a_688_370t0 mc VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.15u l=0.13u
Rw0 go__a_688_370t1 go__a_688_370t0 4.2
.ends jw_gasp64_unnamed
