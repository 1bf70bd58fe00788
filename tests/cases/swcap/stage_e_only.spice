* Stand-ins of jw_gasp64_e and the 9/1 stages for tests/test_swcap.py: a netlist without the 6/4
* rings' other stage form, jw_gasp64_f
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
.subckt jw_gasp91_hl mc fire pred succ VDD VSS
Cpred pred VSS 3f
Csucc succ VSS 5f
.ends jw_gasp91_hl
.subckt jw_gasp91_lh mc fire pred succ VDD VSS
Cpred pred VSS 6f
Csucc succ VSS 7f
.ends jw_gasp91_lh
