* bias: constant-gm core, Banba reference and its rppd-referred outputs

.subckt bias en vbn vbg VDD VSS

* enable inverter
XMen_p enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ drives six small gates
XMen_n enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum

* constant-gm core, K = 4, 80 uA a branch; it biases the error amplifier only
XM1 vgm vgm VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ reference device, 4 x 20 uA for speed
XM2 vpc vgm rs VSS sg13_lv_nmos w=2u l=0.5u m=16 $ K = 4 against XM1
XRs rs VSS VSS rppd w=2u l=9.5u $ 1.27 kohm sets 80 uA at typical
XM3 vpc vpc VDD VDD sg13_lv_pmos w=2u l=1u m=8 $ 10 uA a unit, l=1u for output resistance
XM4 vgm vpc VDD VDD sg13_lv_pmos w=2u l=1u m=8 $ matches XM3

* Start-up of the core. XMst_n is a copy of the reference device, so st falls once
* about 1 uA flows at every corner. A gate-voltage detector stayed half on at the fast corner.
XMst_p st enb VDD VDD sg13_lv_pmos w=0.3u l=10u $ weak pull-up, under 1 uA
XMst_n st vgm VSS VSS sg13_lv_nmos w=2u l=0.5u $ 20 uA copy of the core
XMst_k vpc st VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ kick into the PMOS mirror
XMst_off st enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds st low while disabled

* off state
XMoff_pc vpc en VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, no static current
XMoff_gm vgm enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, no static current
XMoff_pn vpn en VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, no static current
XMoff_bn vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, no static current
XMoff_bg vbg enb VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, no static current

* Banba reference, about 9.4 uA a branch. The branch current is (Vbe + (R1/R0) dVbe)/R1,
* with R1/R0 set so that the bracket (about 1.2 V) is flat over temperature. Every output
* is that bracket over rppd, so the pump current times the filter's R1 holds over supply,
* temperature and the resistor corner, and the tails follow mostly the resistor corner.
XMba xa vpn VDD VDD sg13_lv_pmos w=4u l=1u $ 10 uA unit, wide for headroom over the diode node
XMbb xb vpn VDD VDD sg13_lv_pmos w=4u l=1u $ matches XMba
XQa VSS VSS xa pnpMPA a=9p p=12u ac=25p pc=20u $ 3 x 3 um emitter
XQb VSS VSS xq pnpMPA a=9p p=12u ac=25p pc=20u m=8 $ ratio 8, dVbe about 55 mV
XR0 xb xq VSS rppd w=1u l=60u $ R0, sets the PTAT part
XR1a xa VSS VSS rppd w=1u l=498u $ R1, sets the CTAT part
XR1b xb VSS VSS rppd w=1u l=498u $ matches XR1a

* Start-up of the reference. The diode node sits at 0.58 V (125 C) to 0.85 V (-40 C) in
* operation, well above the detector's threshold, and at VSS in the zero-current state.
XMsr_p sr enb VDD VDD sg13_lv_pmos w=0.3u l=10u $ weak pull-up, under 1 uA
XMsr_n sr xa VSS VSS sg13_lv_nmos w=1u l=1u $ detector on the diode node
XMsr_k vpn sr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ kick into the reference mirror
XMsr_off sr enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds sr low while disabled

* error amplifier, NMOS input for the 0.6 to 0.9 V diode node
XMta ta vgm VSS VSS sg13_lv_nmos w=2u l=0.5u $ 20 uA tail from the core
XMia da xb ta VSS sg13_lv_nmos w=8u l=1u $ low Vgs keeps the tail saturated at 125 C
XMib vpn xa ta VSS sg13_lv_nmos w=8u l=1u $ matches XMia
XMla da da VDD VDD sg13_lv_pmos w=4u l=1u $ reference unit at 10 uA, so da rests at vpn
XMlb vpn da VDD VDD sg13_lv_pmos w=4u l=1u $ matches XMla
XCc vpn VDD cap_cmim w=10u l=10u $ 0.15 pF dominant pole, settles within 100 ns at every corner

* output mirrors, 8 branch units into each reference device (20 uA a unit at 0.6 V)
XMo vbn vpn VDD VDD sg13_lv_pmos w=4u l=1u m=8 $ 8 reference units
XMn vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ reference device, 4 x 20 uA into the vbn load
XMog vbg vpn VDD VDD sg13_lv_pmos w=4u l=1u m=8 $ 8 reference units
XMng vbg vbg VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ reference device, 4 x 20 uA into the vbg load

* wire loads
XWbn vbn VSS cparasitic c=20f
XWbg vbg VSS cparasitic c=20f
XWen en VSS cparasitic c=5f
XWxa xa VSS cparasitic c=10f
XWxb xb VSS cparasitic c=10f
.ends bias
