* div23_cml
.subckt div23_cml a VDD VSS
R1 a VSS 1k
.ends
