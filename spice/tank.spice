* tank
.subckt tank p n sp sn vctrl b0 b1 b2 b3 VDD VSS

* Cc/Ce divider
* Cc/Ce = 0.96 to 1.01 with the device parasitics. From an ngspice AC probe at 6 GHz of one
* half at typical (core, tail m=225 and both capacitors, source held at 0.37 V and at the
* oscillating mean of 0.49 V): Cc = 0.96 pF (cap_cmim 0.963 pF, core Cds 1 fF) and
* Ce = 0.95 to 1.00 pF (cap_cmim 0.341 pF, core Cgs and Csb, tail Cdb and Cgd).
XCcp p sp cap_cmim w=25.2u l=25.2u
XCcn n sn cap_cmim w=25.2u l=25.2u
XCep sp VSS cap_cmim w=15u l=15u
XCen sn VSS cap_cmim w=15u l=15u

* varactors across the coil
* Inversion-mode, gate on the tank at VDD and channel at vctrl. Single 2 um fingers: the
* rfmode=1 model loses Q badly with many fingers in one device (Q 1.7 against 25 to 70).
XVp vctrl p vctrl VSS sg13_lv_nmos w=2u l=0.15u ng=1 m=48 rfmode=1 $ about 150 MHz a band near 6 GHz
XVn vctrl n vctrl VSS sg13_lv_nmos w=2u l=0.15u ng=1 m=48 rfmode=1 $ about 150 MHz a band near 6 GHz

* bank, binary in unit cells (m = 1, 2, 4, 8)
* Off cells are pulled to vm, half the supply, by long PMOS and on cells to VSS by small
* NMOS, which load the tank far less than rppd bias resistors would. An off cell's nodes
* swing about 0.9 of the tank's swing around vm: held at VDD they put VDD plus that on the
* switch's and the pull-down's gate oxide (1.65 V at tt and 1.73 V at fast, bench osc).
XC0p p x0 cap_cmim w=5.6u l=5.6u m=1 $ 47.5 fF, about 80 MHz a unit near 6 GHz
XS0 x0 b0 y0 VSS sg13_lv_nmos w=48u l=0.13u ng=24 m=1 $ 14 ohm, keeps the low bands starting at slow
XC0n n y0 cap_cmim w=5.6u l=5.6u m=1
XU0x x0 b0 vm VDD sg13_lv_pmos w=0.3u l=2u m=1
XU0y y0 b0 vm VDD sg13_lv_pmos w=0.3u l=2u m=1
XD0x x0 b0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=1
XD0y y0 b0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=1

XC1p p x1 cap_cmim w=5.6u l=5.6u m=2
XS1 x1 b1 y1 VSS sg13_lv_nmos w=48u l=0.13u ng=24 m=2
XC1n n y1 cap_cmim w=5.6u l=5.6u m=2
XU1x x1 b1 vm VDD sg13_lv_pmos w=0.3u l=2u m=2
XU1y y1 b1 vm VDD sg13_lv_pmos w=0.3u l=2u m=2
XD1x x1 b1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=2
XD1y y1 b1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=2

XC2p p x2 cap_cmim w=5.6u l=5.6u m=4
XS2 x2 b2 y2 VSS sg13_lv_nmos w=48u l=0.13u ng=24 m=4
XC2n n y2 cap_cmim w=5.6u l=5.6u m=4
XU2x x2 b2 vm VDD sg13_lv_pmos w=0.3u l=2u m=4
XU2y y2 b2 vm VDD sg13_lv_pmos w=0.3u l=2u m=4
XD2x x2 b2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=4
XD2y y2 b2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=4

XC3p p x3 cap_cmim w=5.6u l=5.6u m=8
XS3 x3 b3 y3 VSS sg13_lv_nmos w=48u l=0.13u ng=24 m=8
XC3n n y3 cap_cmim w=5.6u l=5.6u m=8
XU3x x3 b3 vm VDD sg13_lv_pmos w=0.3u l=2u m=8
XU3y y3 b3 vm VDD sg13_lv_pmos w=0.3u l=2u m=8
XD3x x3 b3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=8
XD3y y3 b3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u m=8

* off-cell bias, half the supply
XRm1 VDD vm VSS rppd w=0.5u l=38.4u $ 20 kohm, 30 uA through the pair
XRm2 vm VSS VSS rppd w=0.5u l=38.4u $ 20 kohm
XCm vm VSS cap_cmim w=10u l=10u $ 150 fF; the x and y pull-ups swing in opposite phase and cancel at vm

* part of the filter's C3, at the varactors' channels
XCv vctrl VSS cap_cmim w=10u l=10u $ 150 fF of C3's 351 fF; takes the 12 GHz channel current next to the varactors
.ends tank
