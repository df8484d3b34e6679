* cp: current-steering charge pump with dump buffer

.subckt cp up upb dn dnb hiz t0 t1 t2 t3 vbn out VDD VSS

* Reference copy of vbn. MCa holds node a at vbn (MD1/MD2 rebuild vbn plus one
* cascode Vgs), so MNa runs at the Vds of the bias device and copies its 20 uA exactly.
XMNa a vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ twin of the bias reference device
XMCa vgp vcx a VSS sg13_lv_nmos w=8u l=0.26u $ cascode, twin of MD1
XPSd xpd vgp VDD VDD sg13_lv_pmos w=8u l=0.5u $ PMOS unit, low Vov for headroom at 0.80 V
XPCd vgp vcp xpd VDD sg13_lv_pmos w=24u l=0.4u $ wide-swing cascode diode

* Cascode level for MCa
XPS3 xp3 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u $ PMOS unit copy
XPC3 vcx vcp xp3 VDD sg13_lv_pmos w=24u l=0.4u $ cascode unit
XMD1 vcx vcx e VSS sg13_lv_nmos w=8u l=0.26u $ matches MCa
XMD2 e e VSS VSS sg13_lv_nmos w=2u l=0.5u $ at 20 uA its Vgs equals vbn
* The MNa/MD loop also rests with no current. This leak starts it and shifts e by about 1 mV.
XMST vcx VSS VDD VDD sg13_lv_pmos w=0.15u l=8u $ weak start-up leak

* PMOS cascode bias
XMN3 vcp vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ about 20 uA, accuracy not needed
XPCbias vcp vcp VDD VDD sg13_lv_pmos w=1.5u l=0.26u $ sets the PMOS unit Vsd near 0.15 V

* NMOS cascode bias
XPS4 xp4 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u $ PMOS unit copy
XPC4 vcn vcp xp4 VDD sg13_lv_pmos w=24u l=0.4u $ cascode unit
XNCbias vcn vcn VSS VSS sg13_lv_nmos w=1.2u l=0.26u $ sets the NMOS unit Vds near 0.15 V

* NMOS unit gate, wide-swing diode fed by a PMOS copy
XPS5 xp5 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u $ PMOS unit copy
XPC5 vgn vcp xp5 VDD sg13_lv_pmos w=24u l=0.4u $ cascode unit
XNC5 vgn vcn xn5 VSS sg13_lv_nmos w=12u l=0.4u $ NMOS cascode unit
XNS5 xn5 vgn VSS VSS sg13_lv_nmos w=2u l=0.5u $ NMOS source unit

* Gate filters
XCgp VDD vgp cap_cmim w=10u l=10u $ 0.15 pF, holds the PMOS gates against switch kick-back
XCgn vgn VSS cap_cmim w=10u l=10u $ 0.15 pF
XCcp vcp VSS cap_cmim w=10u l=10u $ 0.15 pF
XCcn vcn VSS cap_cmim w=10u l=10u $ 0.15 pF

* Trim decode
XIt0p tb0 t0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static inverter, minimum drive
XIt0n tb0 t0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static inverter, minimum drive
XIt1p tb1 t1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static inverter, minimum drive
XIt1n tb1 t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static inverter, minimum drive
XIt2p tb2 t2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static inverter, minimum drive
XIt2n tb2 t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static inverter, minimum drive
XIt3p tb3 t3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static inverter, minimum drive
XIt3n tb3 t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static inverter, minimum drive

* Cascode gate selectors, one per trim segment and side
XSn0a gcn0 t0 vcn VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn0b gcn0 tb0 vcn VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn0c gcn0 tb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ parks the cascode gate off
XSp0a gcp0 t0 vcp VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp0b gcp0 tb0 vcp VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp0c gcp0 t0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the cascode gate off
XSn1a gcn1 t1 vcn VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn1b gcn1 tb1 vcn VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn1c gcn1 tb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ parks the cascode gate off
XSp1a gcp1 t1 vcp VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp1b gcp1 tb1 vcp VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp1c gcp1 t1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the cascode gate off
XSn2a gcn2 t2 vcn VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn2b gcn2 tb2 vcn VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn2c gcn2 tb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ parks the cascode gate off
XSp2a gcp2 t2 vcp VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp2b gcp2 tb2 vcp VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp2c gcp2 t2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the cascode gate off
XSn3a gcn3 t3 vcn VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn3b gcn3 tb3 vcn VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSn3c gcn3 tb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ parks the cascode gate off
XSp3a gcp3 t3 vcp VSS sg13_lv_nmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp3b gcp3 tb3 vcp VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate for a static cascode bias
XSp3c gcp3 t3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ parks the cascode gate off

* UP source array, 4 fixed units plus 0.5, 1, 2, 4 for a 10 uA trim step. The copy device
* MNa runs at Vds = vbn, where a bias unit carries about 6% under its 20 uA (rated at 0.6 V),
* so the range is about 75 to 217 uA at tt. Near lock the detector's pulses are not fully
* formed: where the pump's zero-error charge sets the lock, 4 to 7 ps early, the detector
* curve of bench blocks moves 2.1 to 3.4 times the DC current's charge per unit of error
* at the corners and at slow process, -40 C, 1.14 V. The range is set by that spread and the
* oscillator's: trims 1 to 8 hold the band search's lock points there inside 3 to 6 MHz, with
* 5% to spare outside bands 7 to 11. Every weight is made of the unit device, or of one half unit for the least
* bit: an 11.2 um PMOS for 1.4 units carried 0.7 of its share, and narrow NMOS half units
* carry 12 to 18% less than the PMOS.
XPSbase xpb vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=4 $ PMOS unit, 20 uA each
XPCbase sp vcp xpb VDD sg13_lv_pmos w=24u l=0.4u m=4 $ cascode unit
XPS0 xq0 vgp VDD VDD sg13_lv_pmos w=4u l=0.5u m=1 $ half unit, 10 uA
XPC0 sp gcp0 xq0 VDD sg13_lv_pmos w=12u l=0.4u m=1 $ half cascode
XPS1 xq1 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=1 $ PMOS unit, 20 uA each
XPC1 sp gcp1 xq1 VDD sg13_lv_pmos w=24u l=0.4u m=1 $ cascode unit
XPS2 xq2 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=2 $ PMOS unit, 20 uA each
XPC2 sp gcp2 xq2 VDD sg13_lv_pmos w=24u l=0.4u m=2 $ cascode unit
XPS3a xq3 vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=4 $ PMOS unit, 20 uA each
XPC3a sp gcp3 xq3 VDD sg13_lv_pmos w=24u l=0.4u m=4 $ cascode unit

* DN sink array, same weights
XNSbase xnb vgn VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ NMOS unit, 20 uA each
XNCbase sn vcn xnb VSS sg13_lv_nmos w=12u l=0.4u m=4 $ cascode unit
XNS0 xm0 vgn VSS VSS sg13_lv_nmos w=1u l=0.5u m=1 $ half unit, 10 uA
XNC0 sn gcn0 xm0 VSS sg13_lv_nmos w=6u l=0.4u m=1 $ half cascode
XNS1 xm1 vgn VSS VSS sg13_lv_nmos w=2u l=0.5u m=1 $ NMOS unit, 20 uA each
XNC1 sn gcn1 xm1 VSS sg13_lv_nmos w=12u l=0.4u m=1 $ cascode unit
XNS2 xm2 vgn VSS VSS sg13_lv_nmos w=2u l=0.5u m=2 $ NMOS unit, 20 uA each
XNC2 sn gcn2 xm2 VSS sg13_lv_nmos w=12u l=0.4u m=2 $ cascode unit
XNS3 xm3 vgn VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 $ NMOS unit, 20 uA each
XNC3 sn gcn3 xm3 VSS sg13_lv_nmos w=12u l=0.4u m=4 $ cascode unit

* Switch drive gating with hiz
XIhp hizb hiz VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static, minimum drive
XIhn hizb hiz VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum drive

* Each PFD pin sees one small gate, so its edges stay sharp, and two inverters
* follow so the switch gates swing fully even in a 0.15 ns pulse. The last stages
* are skewed so each steering pair makes before it breaks. Otherwise sp or sn
* moves while both switches are off and that charge ends up in the dump node.
* up side: gupon = NAND(up, hizb), gupoff = NOR(upb, hiz)
XGAp1 ua up VDD VDD sg13_lv_pmos w=1u l=0.13u $ input gate, about 3 fF on the PFD pin
XGAp2 ua hizb VDD VDD sg13_lv_pmos w=1u l=0.13u $ input gate, hiz leg
XGAn1 ua up xa1 VSS sg13_lv_nmos w=1u l=0.13u $ input gate, about 3 fF on the PFD pin
XGAn2 xa1 hizb VSS VSS sg13_lv_nmos w=1u l=0.13u $ input gate, hiz leg
XGAmp ub ua VDD VDD sg13_lv_pmos w=4u l=0.13u $ middle stage, fanout about 4
XGAmn ub ua VSS VSS sg13_lv_nmos w=2u l=0.13u $ middle stage, fanout about 4
XGAbp gupon ub VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ weak pull-up, make-before-break on the PMOS pair
XGAbn gupon ub VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 $ strong pull-down: PMOS switches turn on fast and off slow
XGBp1 xb1 hiz VDD VDD sg13_lv_pmos w=2u l=0.13u $ input gate, hiz leg
XGBp2 uc upb xb1 VDD sg13_lv_pmos w=2u l=0.13u $ input gate, about 3 fF on the PFD pin
XGBn1 uc upb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, about 3 fF on the PFD pin
XGBn2 uc hiz VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, hiz leg
XGBmp ud uc VDD VDD sg13_lv_pmos w=4u l=0.13u $ middle stage, fanout about 4
XGBmn ud uc VSS VSS sg13_lv_nmos w=2u l=0.13u $ middle stage, fanout about 4
XGBbp gupoff ud VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ slow edge: MPoff lets go later at high Vout, cancels most of the Vout slope
XGBbn gupoff ud VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 $ strong pull-down: PMOS switches turn on fast and off slow

* dn side: gdnon = NOR(dnb, hiz), gdnoff = NAND(dn, hizb)
XGCp1 xc1 hiz VDD VDD sg13_lv_pmos w=2u l=0.13u $ input gate, hiz leg
XGCp2 da dnb xc1 VDD sg13_lv_pmos w=2u l=0.13u $ input gate, about 3 fF on the PFD pin
XGCn1 da dnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, about 3 fF on the PFD pin
XGCn2 da hiz VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input gate, hiz leg
XGCmp db da VDD VDD sg13_lv_pmos w=4u l=0.13u $ middle stage, fanout about 4
XGCmn db da VSS VSS sg13_lv_nmos w=2u l=0.13u $ middle stage, fanout about 4
XGCbp gdnon db VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 $ strong pull-up: NMOS switches turn on fast and off slow
XGCbn gdnon db VSS VSS sg13_lv_nmos w=2u l=0.13u $ weak pull-down, make-before-break on the NMOS pair
XGDp1 dc dn VDD VDD sg13_lv_pmos w=1u l=0.13u $ input gate, about 3 fF on the PFD pin
XGDp2 dc hizb VDD VDD sg13_lv_pmos w=1u l=0.13u $ input gate, hiz leg
XGDn1 dc dn xd1 VSS sg13_lv_nmos w=1u l=0.13u $ input gate, about 3 fF on the PFD pin
XGDn2 xd1 hizb VSS VSS sg13_lv_nmos w=1u l=0.13u $ input gate, hiz leg
XGDmp dd dc VDD VDD sg13_lv_pmos w=4u l=0.13u $ middle stage, fanout about 4
XGDmn dd dc VSS VSS sg13_lv_nmos w=2u l=0.13u $ middle stage, fanout about 4
XGDbp gdnoff dd VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 $ strong pull-up: NMOS switches turn on fast and off slow
XGDbn gdnoff dd VSS VSS sg13_lv_nmos w=1u l=0.13u $ weak pull-down, sets the DN steering time against XGBbp at tt

* Steering switches
XMPon out gupon sp VDD sg13_lv_pmos w=48u l=0.13u ng=8 $ about 50 mV drop at 500 uA
XMPoff dump gupoff sp VDD sg13_lv_pmos w=48u l=0.13u ng=8 $ twin of MPon
XMNon out gdnon sn VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ about 40 mV drop at 500 uA
XMNoff dump gdnoff sn VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ twin of MNon

* Dump buffer: two symmetric OTAs, one per input pair, sum their output currents
* into z, and a common-source stage drives the dump node. The NMOS pair covers the
* top of the window and the PMOS pair the bottom; in the middle both add.
* Every mirror is a pump unit with its cascode at vcp or vcn, and the diode is taken
* from the cascode drain. All mirror devices then sit at the same Vds whatever z does,
* which keeps the systematic offset under 0.6 mV at every corner.
XBNt tn vgn VSS VSS sg13_lv_nmos w=2u l=0.5u m=2 $ 40 uA tail
XBN1 an1 out tn VSS sg13_lv_nmos w=16u l=0.5u $ input pair, low Vgs for Vout down to 0.5 V
XBN2 an2 dump tn VSS sg13_lv_nmos w=16u l=0.5u $ input pair, low Vgs for Vout down to 0.5 V
XBA1 sa1 an1 VDD VDD sg13_lv_pmos w=8u l=0.5u $ load diode, PMOS unit
XBA1c an1 vcp sa1 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode
XBA2 sa2 an2 VDD VDD sg13_lv_pmos w=8u l=0.5u $ load diode, PMOS unit
XBA2c an2 vcp sa2 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode
XBA3 sa3 an1 VDD VDD sg13_lv_pmos w=8u l=0.5u $ copy to the turnaround
XBA3c ak vcp sa3 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode
XBA4 sa4 an2 VDD VDD sg13_lv_pmos w=8u l=0.5u $ pulls z up
XBA4c z vcp sa4 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode
XBA5 sa5 ak VSS VSS sg13_lv_nmos w=2u l=0.5u $ turnaround diode, NMOS unit
XBA5c ak vcn sa5 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode
XBA6 sa6 ak VSS VSS sg13_lv_nmos w=2u l=0.5u $ pulls z down
XBA6c z vcn sa6 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode

XBPt tp vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=2 $ 40 uA tail
XBP1 bp1 out tp VDD sg13_lv_pmos w=32u l=0.5u $ input pair, covers Vout up to 0.6 V
XBP2 bp2 dump tp VDD sg13_lv_pmos w=32u l=0.5u $ input pair, covers Vout up to 0.6 V
XBB1 sb1 bp1 VSS VSS sg13_lv_nmos w=2u l=0.5u $ load diode, NMOS unit
XBB1c bp1 vcn sb1 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode
XBB2 sb2 bp2 VSS VSS sg13_lv_nmos w=2u l=0.5u $ load diode, NMOS unit
XBB2c bp2 vcn sb2 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode
XBB3 sb3 bp1 VSS VSS sg13_lv_nmos w=2u l=0.5u $ copy to the turnaround
XBB3c bk vcn sb3 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode
XBB4 sb4 bp2 VSS VSS sg13_lv_nmos w=2u l=0.5u $ pulls z down
XBB4c z vcn sb4 VSS sg13_lv_nmos w=12u l=0.4u $ unit cascode
XBB5 sb5 bk VDD VDD sg13_lv_pmos w=8u l=0.5u $ turnaround diode, PMOS unit
XBB5c bk vcp sb5 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode
XBB6 sb6 bk VDD VDD sg13_lv_pmos w=8u l=0.5u $ pulls z up
XBB6c z vcp sb6 VDD sg13_lv_pmos w=24u l=0.4u $ unit cascode

* Output stage. The output device is eight NMOS units, so z rests near the mirror
* diodes. Rc puts the Miller zero in the left half plane.
XBO1 dump z VSS VSS sg13_lv_nmos w=2u l=0.5u m=8 $ NMOS units, 160 uA
XBO2 dump vgp VDD VDD sg13_lv_pmos w=8u l=0.5u m=8 $ PMOS units, 160 uA load
XBRc z zc VSS rppd w=1u l=6u $ about 1.6 kohm, above 1/gm of XBO1
XBCc zc dump cap_cmim w=30u l=30u $ 1.35 pF, step overshoot at most 11 % with the 2.4 pF dump cap

* The buffer sinks without limit but sources only its 160 uA load, so during a long one-sided
* pulse (acquisition), and during a lone UP pulse once the DN current passes 160 uA (above trim
* 8 at tt, 6 at fast), the dump node leaves Vout. This cap holds it for pulses up to about 1 ns.
XCd dump VSS cap_cmim w=40u l=40u $ 2.4 pF, 0.2 V for 500 uA over 1 ns

* Wire loads
XWout out VSS cparasitic c=20f $ estimated wire
XWup up VSS cparasitic c=3f $ estimated wire
XWupb upb VSS cparasitic c=3f $ estimated wire
XWdn dn VSS cparasitic c=3f $ estimated wire
XWdnb dnb VSS cparasitic c=3f $ estimated wire
XWvbn vbn VSS cparasitic c=10f $ estimated wire

.ends
