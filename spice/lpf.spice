* lpf: third-order loop filter and park switch

.subckt lpf cp vctrl park VDD VSS

* R1, C1 and C2 on the pump node
XR1 cp nc1 VSS rppd w=2u l=45.9u $ 6.0 kohm, w=2u for matching
XC1 nc1 VSS cap_cmim w=30u l=30u m=53 $ 53 units of 1.355 pF, 71.8 pF
XC2 cp VSS cap_cmim w=40u l=40u $ 2.4 pF

* R3 and C3 to Vctrl
XR3 cp vctrl VSS rppd w=2u l=38.2u $ 5.0 kohm
XC3 vctrl VSS cap_cmim w=11.6u l=11.6u $ 0.20 pF; with the tank's 0.15 pF at the varactors, C3 is 0.35 pF, plus the varactors' own

* park inverter
XMpi_p parkb park VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the 64u header
XMpi_n parkb park VSS VSS sg13_lv_nmos w=1u l=0.13u $ ratioed to XMpi_p

* Park divider. It sits on C1 itself and is switched at both rails, so that C1
* settles to 1% in under 0.3 us from a rail (0.52 kohm Thevenin, 0.58 mA while
* parked) and nothing but switch leakage reaches the filter when open.
XMph pt parkb VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16 $ Ron about 2.5 x the footer width for balance
XRpt pt nc1 VSS rppd w=4u l=15.1u $ 1.0 kohm
XRpb nc1 pb VSS rppd w=4u l=15.1u $ matches XRpt
XMpf pb park VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ Ron about 30 ohm

* wire loads
XWcp cp VSS cparasitic c=20f
XWvc vctrl VSS cparasitic c=20f
XWpk park VSS cparasitic c=5f
.ends lpf
