* Stand-ins of the ring stages for tests/test_swcap.py, jw_gasp64_f's pred on a subcircuit that no
* netlist holds: ngspice stops
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
.subckt jw_gasp64_f mc fire pred succ VDD VSS
Xpred pred VSS jw_nothing
Csucc succ VSS 8f
.ends jw_gasp64_f
.subckt jw_gasp91_hl mc fire pred succ VDD VSS
Cpred pred VSS 3f
Csucc succ VSS 5f
.ends jw_gasp91_hl
.subckt jw_gasp91_lh mc fire pred succ VDD VSS
Cpred pred VSS 6f
Csucc succ VSS 7f
.ends jw_gasp91_lh
