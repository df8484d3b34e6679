* cml2cmos
.subckt cml2cmos inp inn vbn out VDD VSS

* differential pair with mirror load, non-inverting at a
XM1 m inp s VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ wide, so the source node and the low level at a stay low
XM2 a inn s VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ input pair
XM3 m m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror, sized for the 300 uA tail
XM4 a m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror
XM5 s vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=15 $ 300 uA tail

* restoring inverters
* The first one is skewed high because a only falls to about 0.4 V.
XM6 b a VDD VDD sg13_lv_pmos w=3u l=0.13u $ threshold near 0.7 V
XM7 b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ weak pull-down
XM8 out b VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the CMOS 2/3 cell clock
XM9 out b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the CMOS 2/3 cell clock

* wire to the CMOS 2/3 cell
XWO out VSS cparasitic c=5f
.ends
