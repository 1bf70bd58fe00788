* Stand-in of jw_gasp64_e alone for tests/test_swcap.py: a netlist without the ring's other stage form
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
