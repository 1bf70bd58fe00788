* Stand-ins of the ring stages for tests/test_swcap.py but jw_gasp91_lh: a netlist without the
* second cell of the 9/1 pair
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
.subckt jw_gasp64_f mc fire pred succ VDD VSS
Cpred pred VSS 4f
Csucc succ VSS 8f
.ends jw_gasp64_f
.subckt jw_gasp91_hl mc fire pred succ VDD VSS
Cpred pred VSS 3f
Csucc succ VSS 5f
.ends jw_gasp91_hl
