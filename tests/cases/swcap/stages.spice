* Stand-ins of the 6/4 stages for tests/test_swcap.py: a capacitor to VSS on each state pin, in the
* extracted netlists' port order; pred 1 fF and succ 2 fF on jw_gasp64_e, 4 fF and 8 fF on jw_gasp64_f
.subckt jw_gasp64_e mc fire pred succ VDD VSS
Cpred pred VSS 1f
Csucc succ VSS 2f
.ends jw_gasp64_e
.subckt jw_gasp64_f mc fire pred succ VDD VSS
Cpred pred VSS 4f
Csucc succ VSS 8f
.ends jw_gasp64_f
