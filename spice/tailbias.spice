* tailbias: low-pass from vbg to the oscillator's tail gates, bypassed while parked

.subckt tailbias vbg vtail park VDD VSS

* Low-pass, corner 36 kHz with the 450 tail units' 4 pF of gate. The bias block charges C
* through its four-unit diode (tau = C/gm, about 40 ns at 20 pF), so with 20 pF the tails
* were still 1% off 450 ns after en at slow, and C is kept to 9.5 pF. The tails' gate
* leakage (up to 1.5 nA at fast) drops across R once the bypass opens, which keeps R
* short of 500 kohm.
XRf vbg vtail VSS rppd w=0.5u l=65u b=9 $ 330 kohm, ten 65u legs
XCf vtail VSS cap_cmim w=30u l=30u m=7 $ 9.5 pF

* Bypass, closed while park is high, so the band count sees the final tail current and
* the filter takes over at release from the same voltage
XMb vbg park vtail VSS sg13_lv_nmos w=8u l=0.13u $ 0.45 kohm at slow; NMOS alone, vbg stays under 0.55 V
XMd vtail parkb vtail VSS sg13_lv_nmos w=4u l=0.13u $ dummy, half of XMb, takes back its charge at opening
XMip parkb park VDD VDD sg13_lv_pmos w=1u l=0.13u $ turns the dummy on just after XMb opens
XMin parkb park VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ ratioed to XMip

* wire loads
XWt vtail VSS cparasitic c=10f
XWpk park VSS cparasitic c=5f
.ends tailbias
