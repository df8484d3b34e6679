* refbuf
.subckt refbuf a VDD VSS
R1 a VSS 1k
.ends
