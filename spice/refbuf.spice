* refbuf: reference input buffer
.subckt refbuf ref_in ref VDD VSS

* input stage
XP1 mid ref_in VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ small gate on the 50 ohm source, 2:1 centres the trip point
XN1 mid ref_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input stage

* output driver
XP2 ref mid VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 $ fanout of 4, about 30 ps edges into 40 fF
XN2 ref mid VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 $ output driver

* wire to the detector and the logic clock root
XC1 ref VSS cparasitic c=20f

.ends refbuf
