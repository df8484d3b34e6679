* vmon: Vctrl window comparators on taps referred down from VDD

.subckt vmon vctrl vbn vlo vhi VDD VSS

* Tap string. Both taps sit below VDD by R_a (I_c + I_f), and the low tap by
* R_b I_f more. I_c is half a Vbe over R_c and falls with temperature, so the
* drops shrink by about 0.44 and 0.35 mV/K (high and low tap) and the window
* moves with the lock point, which rises with temperature and with VDD. The low
* tap moves less because the stacked flat current rises about 8% when hot. Both
* currents are a voltage over rppd (half a Vbe here, the bias block's reference
* there), so no drop follows the supply.
XRa VDD taphi VSS rppd w=0.5u l=210u $ R_a, 107 kohm: 0.34 V of I_c and 0.22 V of I_f at -40 C, which centres the fast and slow corners' drift margins
XRb taphi taplo VSS rppd w=0.5u l=198u $ R_b, 101 kohm: the window, 0.21 to 0.22 V of I_f
XCthi taphi VSS cap_cmim w=10u l=10u $ 0.15 pF holds the tap against kickback
XCtlo taplo VSS cap_cmim w=10u l=10u $ same

* flat current, about 2.1 uA from vbn
XMf1 taplo vbn f1 VSS sg13_lv_nmos w=2u l=0.5u $ eight stacked reference devices
XMf2 f1 vbn f2 VSS sg13_lv_nmos w=2u l=0.5u $ second of the stack
XMf3 f2 vbn f3 VSS sg13_lv_nmos w=2u l=0.5u $ third of the stack
XMf4 f3 vbn f4 VSS sg13_lv_nmos w=2u l=0.5u $ fourth of the stack
XMf5 f4 vbn f5 VSS sg13_lv_nmos w=2u l=0.5u $ fifth of the stack
XMf6 f5 vbn f6 VSS sg13_lv_nmos w=2u l=0.5u $ sixth of the stack
XMf7 f6 vbn f7 VSS sg13_lv_nmos w=2u l=0.5u $ seventh of the stack
XMf8 f7 vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ bottom of the stack

* Vbe and its half
XMq qa pg VDD VDD sg13_lv_pmos w=2u l=1u $ 5 uA, a copy of XMpd
XQ1 qa qa VSS VSS npn13G2 Nx=1 selft=0 $ -1.36 mV/K at a few uA; self-heating off, it is microwatts and warns of NaN
XRx qa qd VSS rppd w=0.5u l=589u $ 300 kohm, draws 1.3 uA at most
XRy qd VSS VSS rppd w=0.5u l=589u $ matches XRx

* Vbe/2 across R_c. Half a Vbe leaves the pass device 0.2 V of drain headroom
* under the high tap at 1.14 V and -40 C, where a whole Vbe would not fit.
XMot1 ot1 pg VDD VDD sg13_lv_pmos w=2u l=1u $ two stacked copies of XMpd, 2.5 uA tail
XMot2 ot pg ot1 VDD sg13_lv_pmos w=2u l=1u $ lower half of the tail
XMoa oa qd ot VDD sg13_lv_pmos w=2u l=2u $ PMOS pair for the 0.28 to 0.39 V input
XMob og cb ot VDD sg13_lv_pmos w=2u l=2u $ matches XMoa
XMoal oa oa VSS VSS sg13_lv_nmos w=1u l=10u $ long load, systematic offset under 10 mV
XMobl og oa VSS VSS sg13_lv_nmos w=1u l=10u $ matches XMoal
XCog og VSS cap_cmim w=10u l=10u $ 0.15 pF dominant pole
XMpass taphi og cb VSS sg13_lv_nmos w=4u l=1u $ wide, so og stays under the tail node
XRc cb VSS VSS rppd w=0.5u l=235u $ R_c, 120 kohm: I_c is 3.2 uA at -40 C and 2.4 uA at 125 C

* high comparator, NMOS pair for the 0.6 to 0.8 V input
XMht1 th vbn hs VSS sg13_lv_nmos w=2u l=0.5u $ two stacked reference devices, about 10 uA
XMht2 hs vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ lower half of the stack
XMha ha vctrl th VSS sg13_lv_nmos w=2u l=0.5u $ small, keeps the Vctrl load under 20 fF
XMhb ho taphi th VSS sg13_lv_nmos w=2u l=0.5u $ matches XMha
XMhla ha ha VDD VDD sg13_lv_pmos w=3u l=2u $ long load for gain, Vsg near 0.6 V
XMhlb ho ha VDD VDD sg13_lv_pmos w=3u l=2u $ matches XMhla

* ho idles near the tail node when low, so the first inverter trips high
XMhi1p hi1 ho VDD VDD sg13_lv_pmos w=1u l=0.13u $ threshold above 0.5 V
XMhi1n hi1 ho VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ weak against XMhi1p
XMhi2p vhi hi1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the wire to the logic
XMhi2n vhi hi1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ balanced with XMhi2p

* PMOS bias, 5 uA
XMpb1 pg vbn pb1 VSS sg13_lv_nmos w=2u l=0.5u $ four stacked reference devices
XMpb2 pb1 vbn pb2 VSS sg13_lv_nmos w=2u l=0.5u $ second of the stack
XMpb3 pb2 vbn pb3 VSS sg13_lv_nmos w=2u l=0.5u $ third of the stack
XMpb4 pb3 vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ bottom of the stack
XMpd pg pg VDD VDD sg13_lv_pmos w=2u l=1u $ diode for XMlt, XMq and the amplifier tail

* low comparator, PMOS pair for the 0.35 to 0.6 V input
XMlt tl pg VDD VDD sg13_lv_pmos w=2u l=1u m=2 $ 10 uA tail, twice XMpd
XMla la vctrl tl VDD sg13_lv_pmos w=2u l=0.5u $ small, keeps the Vctrl load under 20 fF
XMlb lo taplo tl VDD sg13_lv_pmos w=2u l=0.5u $ matches XMla
XMlla la la VSS VSS sg13_lv_nmos w=1u l=3u $ long load for gain
XMllb lo la VSS VSS sg13_lv_nmos w=1u l=3u $ matches XMlla

* lo idles near the tail node when high, so the inverter trips low
XMlip vlo lo VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak against XMlin
XMlin vlo lo VSS VSS sg13_lv_nmos w=1u l=0.13u $ threshold under 0.5 V

* wire loads
XWvc vctrl VSS cparasitic c=10f
XWlo vlo VSS cparasitic c=20f
XWhi vhi VSS cparasitic c=20f
XWtap taphi VSS cparasitic c=5f
XWcb cb VSS cparasitic c=5f
.ends vmon
