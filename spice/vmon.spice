* vmon: Vctrl window comparators at 0.40 and 0.60 of VDD

.subckt vmon vctrl vbn vlo vhi VDD VSS

* taps at 3/5 and 2/5 of VDD, 5 uA
XRd1 VDD d1 VSS rppd w=0.5u l=92u $ 48 kohm a segment
XRd2 d1 tap60 VSS rppd w=0.5u l=92u $ same segment
XRd3 tap60 tap40 VSS rppd w=0.5u l=92u $ same segment
XRd4 tap40 d4 VSS rppd w=0.5u l=92u $ same segment
XRd5 d4 VSS VSS rppd w=0.5u l=92u $ same segment
XCt60 tap60 VSS cap_cmim w=10u l=10u $ 0.15 pF holds the tap against kickback
XCt40 tap40 VSS cap_cmim w=10u l=10u $ same

* high comparator, NMOS pair for the 0.72 V input
XMht1 th vbn hs VSS sg13_lv_nmos w=2u l=0.5u $ two stacked reference devices, about 10 uA
XMht2 hs vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ lower half of the stack
XMha ha vctrl th VSS sg13_lv_nmos w=2u l=0.5u $ small, keeps the Vctrl load under 20 fF
XMhb ho tap60 th VSS sg13_lv_nmos w=2u l=0.5u $ matches XMha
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
XMpd pg pg VDD VDD sg13_lv_pmos w=2u l=1u $ diode for XMlt

* low comparator, PMOS pair for the 0.48 V input
XMlt tl pg VDD VDD sg13_lv_pmos w=2u l=1u m=2 $ 10 uA tail, twice XMpd
XMla la vctrl tl VDD sg13_lv_pmos w=2u l=0.5u $ small, keeps the Vctrl load under 20 fF
XMlb lo tap40 tl VDD sg13_lv_pmos w=2u l=0.5u $ matches XMla
XMlla la la VSS VSS sg13_lv_nmos w=1u l=3u $ long load for gain
XMllb lo la VSS VSS sg13_lv_nmos w=1u l=3u $ matches XMlla

* lo idles near the tail node when high, so the inverter trips low
XMlip vlo lo VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak against XMlin
XMlin vlo lo VSS VSS sg13_lv_nmos w=1u l=0.13u $ threshold under 0.5 V

* wire loads
XWvc vctrl VSS cparasitic c=10f
XWlo vlo VSS cparasitic c=20f
XWhi vhi VSS cparasitic c=20f
.ends vmon
