* vco
.include coil.spice
.include tank.spice
.include tailbias.spice

.subckt vco vctrl b0 b1 b2 b3 vbg park outp outn VDD VSS
Xcoil outp outn VDD VSS coil
Xtank outp outn sp sn vctrl b0 b1 b2 b3 VDD VSS tank

* common-gate core
XM1 outp vg sp VSS sg13_lv_nmos w=400u l=0.13u ng=200 $ gm 40 mS at 3 mA, Cgs is part of Ce
XM2 outn vg sn VSS sg13_lv_nmos w=400u l=0.13u ng=200 $ gm 40 mS at 3 mA, Cgs is part of Ce

* Tails, 225 units of the bias block's vbg, which holds within 3% over temperature and
* moves mostly with the resistor corner. 4.5 mA a side at typical, not 3 mA, for start-up
* at slow (17.6 uA a unit, 4.0 mA a side). Even so, at slow the lowest bands (band 15, and
* 11 to 14 at low Vctrl) do not start; those points lie below 5.85 GHz there, so the range
* does not need them. The gates sit behind a low-pass, because the 1:56 mirror would copy the bias
* block's noise onto the tank.
Xtail vbg vtail park VDD VSS tailbias
XT1 sp vtail VSS VSS sg13_lv_nmos w=2u l=0.5u m=225 $ 225 x 20 uA
XT2 sn vtail VSS VSS sg13_lv_nmos w=2u l=0.5u m=225 $ 225 x 20 uA

* gate bias, about 1.0 V
XRt VDD vg VSS rppd w=0.5u l=9.6u $ 5 kohm
XRb vg VSS VSS rppd w=0.5u l=48u $ 25 kohm
XCg vg VSS cap_cmim w=36u l=36u $ 2 pF

* wire loads
XWp outp VSS cparasitic c=5f
XWn outn VSS cparasitic c=5f
XWb vbg VSS cparasitic c=5f
.ends vco
