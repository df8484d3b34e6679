* div23_cmos
.subckt div23_cmos a VDD VSS
R1 a VSS 1k
.ends
