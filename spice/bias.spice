* bias: constant-gm core and rppd-referred current

.subckt bias en vbn vbg VDD VSS

* enable inverter
XMen_p enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ drives five small gates
XMen_n enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum

* constant-gm core, K = 4, 80 uA a branch
XM1 vbg vbg VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ reference device, 4 x 20 uA for speed into the vbg load
XM2 vpc vbg rs VSS sg13_lv_nmos w=2u l=0.5u m=16 $ K = 4 against XM1
XRs rs VSS VSS rppd w=2u l=9.5u $ 1.27 kohm sets 80 uA at typical
XM3 vpc vpc VDD VDD sg13_lv_pmos w=2u l=1u m=8 $ 10 uA a unit, l=1u for output resistance
XM4 vbg vpc VDD VDD sg13_lv_pmos w=2u l=1u m=8 $ matches XM3

* Start-up. XMst_n is a copy of the reference device, so st falls once about 1 uA flows
* at every corner. A gate-voltage detector stayed half on at the fast corner.
XMst_p st enb VDD VDD sg13_lv_pmos w=0.3u l=10u $ weak pull-up, under 1 uA
XMst_n st vbg VSS VSS sg13_lv_nmos w=2u l=0.5u $ 20 uA copy of the core
XMst_k vpc st VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ kick into the PMOS mirror
XMst_off st enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds st low while disabled

* off state
XMoff_pc vpc en VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, no static current
XMoff_bg vbg enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, no static current
XMoff_pn vpn en VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, no static current
XMoff_bn vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, no static current

* reference at VDD/4, 10 uA
XMdiv vdt enb VDD VDD sg13_lv_pmos w=4u l=0.13u $ about 150 ohm against 120 kohm
XRdt vdt vref VSS rppd w=0.5u l=173u $ 90 kohm
XRdb vref VSS VSS rppd w=0.5u l=57.6u $ 30 kohm
XCref vref VSS cap_cmim w=20u l=20u $ 0.6 pF filters divider noise, 14 ns

* error amplifier, PMOS input for the 0.3 V common mode
XMta ta vpc VDD VDD sg13_lv_pmos w=2u l=1u m=2 $ 20 uA tail from the core
XMia da vx ta VDD sg13_lv_pmos w=1u l=2u $ long for matching and a gentle gm
XMib vpn vref ta VDD sg13_lv_pmos w=1u l=2u $ matches XMia
XMla da da ls VSS sg13_lv_nmos w=1u l=4u $ long load for gain, offset under 5 mV
XMlb vpn da ls VSS sg13_lv_nmos w=1u l=4u $ matches XMla

* Footer on the loads. While disabled vpn is pulled to VDD and would feed the
* amplifier backwards through XMib, about 14 uA, without it.
XMls ls en VSS VSS sg13_lv_nmos w=2u l=0.13u $ a few mV at 20 uA
XCc vpn VDD cap_cmim w=16u l=16u $ 0.38 pF dominant pole, slews 0.7 V in 20 ns

* resistor branch and output mirror
XMp vx vpn VDD VDD sg13_lv_pmos w=2u l=1u m=4 $ 40 uA, same unit as the core mirror
XRref vx VSS VSS rppd w=2u l=60.6u $ 7.9 kohm sets 40 uA at VDD/4
XMo vbn vpn VDD VDD sg13_lv_pmos w=2u l=1u m=8 $ 80 uA, twice XMp
XMn vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ reference device, 4 x 20 uA into the vbn load

* wire loads
XWbn vbn VSS cparasitic c=20f
XWbg vbg VSS cparasitic c=20f
XWen en VSS cparasitic c=5f
.ends bias
