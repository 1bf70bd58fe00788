* Stand-ins of the ring stages for tests/test_swcap.py: a capacitor to VSS on each state pin, in the
* extracted netlists' port order; pred 1 fF and succ 2 fF on jw_gasp64_e, 4 fF and 8 fF on jw_gasp64_f,
* 3 fF and 5 fF on jw_gasp91_hl, 6 fF and 7 fF on jw_gasp91_lh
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
.subckt jw_gasp91_lh mc fire pred succ VDD VSS
Cpred pred VSS 6f
Csucc succ VSS 7f
.ends jw_gasp91_lh
