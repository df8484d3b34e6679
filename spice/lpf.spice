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
XMpi_p parkb park VDD VDD sg13_lv_pmos w=8u l=0.13u $ drives 288u of header gate
XMpi_n parkb park VSS VSS sg13_lv_nmos w=4u l=0.13u $ ratioed to XMpi_p

* Park divider. It sits on C1 itself and is switched at both rails, so that C1
* settles to 1% in under 0.3 us from a rail (0.52 kohm Thevenin, 0.58 mA while
* parked).
XMph1 ph parkb VDD VDD sg13_lv_pmos w=192u l=0.13u ng=48 $ a third of the header's Ron
XMph2 pt parkb ph VDD sg13_lv_pmos w=96u l=0.13u ng=24 $ two thirds, so the header matches the footer as one 64u device did
XRpt pt nc1 VSS rppd w=4u l=15.1u $ 1.0 kohm
XRpb nc1 pb VSS rppd w=4u l=15.1u $ matches XRpt
XMpf2 pb park pf VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ two in series give the 30 ohm of one 20u device
XMpf1 pf park VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ as XMpf2

* Both switches are stacks whose middle node is held at the far rail while open, so
* the device on the filter side is off with its gate 0.35 V or more beyond its
* source. A single header leaked 0.46 uA of channel current into C1 at ff, 125 C
* and 1.14 V. What is left is the p+ junction of XMph2 (about 90 pA per um there),
* which is why XMph2 is the narrower of the two.
XMhd ph parkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ sinks the open XMph1's leak, about 2 uA hot
XMfu pf park VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the footer's middle at VDD

* wire loads
XWcp cp VSS cparasitic c=20f
XWvc vctrl VSS cparasitic c=20f
XWpk park VSS cparasitic c=5f
.ends lpf
