* coil
.subckt coil a VDD VSS
R1 a VSS 1k
.ends
