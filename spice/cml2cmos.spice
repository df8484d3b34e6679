* cml2cmos
.subckt cml2cmos a VDD VSS
R1 a VSS 1k
.ends
