* div2_cml
.subckt div2_cml a VDD VSS
R1 a VSS 1k
.ends
