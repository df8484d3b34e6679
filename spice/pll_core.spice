* pll_core
.subckt pll_core a VDD VSS
R1 a VSS 1k
.ends
