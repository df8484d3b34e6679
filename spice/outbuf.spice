* outbuf
.subckt outbuf a VDD VSS
R1 a VSS 1k
.ends
