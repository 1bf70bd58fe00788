* Stand-ins of the 6/4 stages for tests/test_swcap.py, jw_gasp64_f's pred on a subcircuit that no
* netlist holds: ngspice stops
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
.subckt jw_gasp64_f mc fire pred succ VDD VSS
Xpred pred VSS jw_nothing
Csucc succ VSS 8f
.ends jw_gasp64_f
