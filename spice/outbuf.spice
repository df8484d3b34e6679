* outbuf: CML output buffer with its own divide-by-2, glitch-free rate select and gate

* Divider-clocked latch, transparent while ck is high
* Same topology as the 2/3 cells, whose CML outputs clock it, so the clock pair sits on a tail.
.subckt outbuf_div_latch d db ck ckb q qb vbn VDD VSS
XRP VDD q VSS rppd w=1u l=7.4u $ 2 kohm, 0.48 V swing at 240 uA
XRN VDD qb VSS rppd w=1u l=7.4u $ 2 kohm, 0.48 V swing at 240 uA
XMD1 qb d s VSS sg13_lv_nmos w=2u l=0.13u $ steers 240 uA with 0.4 V
XMD2 q db s VSS sg13_lv_nmos w=2u l=0.13u $ steers 240 uA with 0.4 V
XMH1 qb q h VSS sg13_lv_nmos w=2u l=0.13u $ loop gain above 2
XMH2 q qb h VSS sg13_lv_nmos w=2u l=0.13u $ loop gain above 2
XMC1 s ck t VSS sg13_lv_nmos w=1u l=0.13u $ small, to keep the divider outputs lightly loaded
XMC2 h ckb t VSS sg13_lv_nmos w=1u l=0.13u $ small, to keep the divider outputs lightly loaded
XMT t vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=12 $ 240 uA tail
.ends outbuf_div_latch

* Tank-clocked latch, transparent while ck is high
* The clock devices sit at the bottom with their sources on VSS and take the AC-coupled
* tank swing on their gates, so only two devices stand between the loads and VSS. Its data
* only ever changes at a fixed phase of the tank, launched by the divide-by-2 stage.
.subckt outbuf_sync_latch d db ck ckb q qb VDD VSS
XRP VDD q VSS rppd w=1u l=10u $ 2.6 kohm, 0.4 V swing at 150 uA
XRN VDD qb VSS rppd w=1u l=10u $ 2.6 kohm, 0.4 V swing at 150 uA
XMD1 qb d track VSS sg13_lv_nmos w=2u l=0.13u $ steers 150 uA with 0.4 V
XMD2 q db track VSS sg13_lv_nmos w=2u l=0.13u $ steers 150 uA with 0.4 V
XMH1 qb q hold VSS sg13_lv_nmos w=2u l=0.13u $ loop gain above 2
XMH2 q qb hold VSS sg13_lv_nmos w=2u l=0.13u $ loop gain above 2
XMC1 track ck VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ about 150 uA at the clock peak
XMC2 hold ckb VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ about 150 uA at the clock peak
.ends outbuf_sync_latch

* Kill driver, and the latch before the en kill driver, transparent while ck is high
* Its low level sits near 0.35 V, well under threshold at every corner. With the 0.4 V
* swing of the plain latch, the 15 um kill device leaked enough at 125 C to pull the
* ring's high level down and cut the last half-rate pulse short.
.subckt outbuf_drive_latch d db ck ckb q qb VDD VSS
XRP VDD q VSS rppd w=1u l=6.2u $ 1.6 kohm, 0.85 V swing at 500 uA
XRN VDD qb VSS rppd w=1u l=6.2u $ 1.6 kohm, 0.85 V swing at 500 uA
XMD1 qb d track VSS sg13_lv_nmos w=4u l=0.13u $ steers 500 uA with 0.4 V
XMD2 q db track VSS sg13_lv_nmos w=4u l=0.13u $ steers 500 uA with 0.4 V
XMH1 qb q hold VSS sg13_lv_nmos w=4u l=0.13u $ loop gain above 2
XMH2 q qb hold VSS sg13_lv_nmos w=4u l=0.13u $ loop gain above 2
XMC1 track ck VSS VSS sg13_lv_nmos w=4u l=0.13u $ about 500 uA at the clock peak
XMC2 hold ckb VSS VSS sg13_lv_nmos w=4u l=0.13u $ about 500 uA at the clock peak
.ends outbuf_drive_latch

* Ring latch, transparent while ck is high, q = d AND NOT k AND NOT kill
* The kill device is three times the data device, so k high wins over d high by half the
* swing while d toggles as a plain differential pair when k is low. The static kill sits
* beside it on the track side, so a displayed half cycle always completes. With the tank
* stopped both clock devices conduct and the kill still holds q low.
.subckt outbuf_ring_latch d db k kill ck ckb q qb VDD VSS
XRP VDD q VSS rppd w=1u l=2.9u $ 750 ohm, for a loop gain that still toggles the ring at 125 C with low R
XRN VDD qb VSS rppd w=1u l=2.9u $ 750 ohm, for a loop gain that still toggles the ring at 125 C with low R
XMD1 qb d track VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 800 uA with 0.4 V
XMD2 q db track VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 800 uA with 0.4 V
XMK q k track VSS sg13_lv_nmos w=15u l=0.13u ng=6 $ three times the data device
XMH1 qb q hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ loop gain above 2
XMH2 q qb hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ loop gain above 2
XMST q kill track VSS sg13_lv_nmos w=15u l=0.13u ng=6 $ three times the data device, whose gate is also near VDD
XMC1 track ck VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ about 800 uA at the clock peak
XMC2 hold ckb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ about 800 uA at the clock peak
.ends outbuf_ring_latch

* Ring latch b, transparent while ck is high, q = d AND sel
* The sel pair steers the track current either into the data pair or straight onto q, so at
* full rate b is held fully low without a kill device fighting a high data input. Fought
* that way, b sat only part way down at full rate and the mux steered part of the clock-low
* half to the wrong side. The static kill acts on ring latch a alone.
.subckt outbuf_ring_latch_half d db sel selb ck ckb q qb VDD VSS
XRP VDD q VSS rppd w=1u l=2.9u $ as in ring latch a
XRN VDD qb VSS rppd w=1u l=2.9u $ as in ring latch a
XMD1 qb d pair VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ as in ring latch a
XMD2 q db pair VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ as in ring latch a
XMS pair sel track VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ in triode under the data pair, under 0.1 V at 800 uA
XMK q selb track VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ takes all 800 uA with sel low
XMH1 qb q hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ as in ring latch a
XMH2 q qb hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ as in ring latch a
XMC1 track ck VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as in ring latch a
XMC2 hold ckb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as in ring latch a
.ends outbuf_ring_latch_half

* Divider-clocked flip-flop, takes d on the rising edge of ck
.subckt outbuf_div_flop d db ck ckb q qb vbn VDD VSS
XM d db ckb ck m mb vbn VDD VSS outbuf_div_latch
XS m mb ck ckb q qb vbn VDD VSS outbuf_div_latch
XCM m VSS cparasitic c=2f
XCMB mb VSS cparasitic c=2f
.ends outbuf_div_flop

.subckt outbuf inp inn d2p d2n d4p d4n d8 en half bias_en vbn outp outn gate_closed VDD VSS

* tank clock, AC coupled onto the clock devices
XCKP inp ckp cap_cmim w=10u l=10u $ 150 fF, about 2.5 times the clock gates on each side
XCKN inn ckn cap_cmim w=10u l=10u $ 150 fF, about 2.5 times the clock gates on each side
XRKP ckp vck VSS rppd w=0.5u l=20u $ 10 kohm, 2 ns against a 167 ps period
XRKN ckn vck VSS rppd w=0.5u l=20u $ 10 kohm, 2 ns against a 167 ps period
XCCP ckp VSS cparasitic c=8f
XCCN ckn VSS cparasitic c=8f

* Clock DC level, a diode at the clock devices' current density. It comes from vbn, so the
* tank-clocked core stays dead until the bias is up. Fed from VDD instead, the core ran
* before the divider-clocked stages had current and sent a 225 mV pulse at power-up.
XMCKM vck_mirror vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ 20 uA
XMCKP1 vck_mirror vck_mirror VDD VDD sg13_lv_pmos w=4u l=0.5u $ mirror into the diode
XMCKP2 vck vck_mirror VDD VDD sg13_lv_pmos w=4u l=0.5u $ mirror into the diode
XMCK vck vck VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 50 uA/um, puts the clock peak near 1 V so the slow corner still toggles
XCVCK vck VSS cap_cmim w=10u l=10u $ holds vck against clock feedthrough

* Start-up. run rises on the third d8 edge after the en path's drive latch shows off (es
* low), and until then the kill holds the ring off while every stage of the path fills
* with off. The tank-clocked core wakes only as its clock level follows vbn up, and with
* run counted from bias_en alone the kill could already be gone then, so the waking ring
* sent a 20 to 70 mV pulse at fast. Once run is up it holds itself. bias_en low kills it
* at once.
XAW awake es VDD VSS sg13g2_inv_1
XKG kgo awake run VDD VSS sg13g2_or2_1
XK1 k1 k1b d8 kgo bias_en VDD VSS sg13g2_dfrbp_1
XK2 k2 k2b d8 k1 bias_en VDD VSS sg13g2_dfrbp_1
XK3 run runb d8 k2 bias_en VDD VSS sg13g2_dfrbp_1
XKI kill run VDD VSS sg13g2_inv_4

* en and half resolved on d8, en one stage behind half
XE1 e1 e1b d8 en run VDD VSS sg13g2_dfrbp_1
XE2 e2 e2b d8 e1 run VDD VSS sg13g2_dfrbp_1
XE3 e3 e3b d8 e2 run VDD VSS sg13g2_dfrbp_1
XH1 h1 h1b d8 half run VDD VSS sg13g2_dfrbp_1
XH2 h2 h2b d8 h1 run VDD VSS sg13g2_dfrbp_1

* Gate-closed acknowledge. It falls with e3, before the gate can open, and rises one d8
* edge after e3 falls, which is later than off takes to cross the path to the ring.
XG1 g1 g1b d8 e3 run VDD VSS sg13g2_dfrbp_1
XGO gate_closed e3 g1 VDD VSS sg13g2_nor2_1

* retimed on the first 2/3 cell's output, then on the divide-by-2 output
XE4 e3 e3b d4p d4n e4 e4b vbn VDD VSS outbuf_div_flop
XH4 h2 h2b d4p d4n h4 h4b vbn VDD VSS outbuf_div_flop
XE5 e4 e4b d2p d2n e5 e5b vbn VDD VSS outbuf_div_flop
XH5 h4 h4b d2p d2n h5 h5b vbn VDD VSS outbuf_div_flop

* On the tank clock. The flops on the divide-by-2 output swing slowly, and their data
* crosses zero 150 to 165 ps after a falling tank crossing, at the very end of the next
* clock-high half cycle. A latch open then caught it half way at the fast corner and passed
* a half-strength kill to the ring, so the first latches open in the clock-low half that
* follows. At 125 C the data is still only half way at the end of that half too. At slow
* process and -40 C a plain latch at 150 uA is still slewing at the end of its track half,
* so es was only half way over as the gate closed at full rate, and ring latch a sat at
* +0.1 V for a cycle and sent a 17 ps runt. en therefore takes four plain latches and then
* a second drive latch, whose larger and faster swing moves es sooner, and a then sits at
* +0.03 V or less for that cycle, though one mismatch sample there still made a runt. Half
* takes two latches in the first clock-low half and is two and a half cycles ahead of en.
XE6 e5 e5b ckn ckp e6 e6b VDD VSS outbuf_sync_latch
XE7 e6 e6b ckp ckn e7 e7b VDD VSS outbuf_sync_latch
XE9 e7 e7b ckn ckp e9 e9b VDD VSS outbuf_sync_latch
XE10 e9 e9b ckp ckn e10 e10b VDD VSS outbuf_sync_latch
XE11 e10 e10b ckn ckp e11 e11b VDD VSS outbuf_drive_latch
XE8 e11 e11b ckp ckn es esb VDD VSS outbuf_drive_latch
XH6 h5 h5b ckn ckp h6 h6b VDD VSS outbuf_sync_latch
XH7 h6 h6b ckn ckp hs hsb VDD VSS outbuf_drive_latch

* Pattern ring. a sets the clock-high half cycles and b the clock-low ones, with
* a = en AND NOT b and b = a AND half. Off gives 0 0, full rate 1 0, and half rate
* toggles as a divide-by-2. Every output pulse is made of whole half cycles. The static
* kill acts on a alone, so a half-rate pair already started still ends with its b.
XLA bb b esb kill ckn ckp a ab VDD VSS outbuf_ring_latch
XLB a ab hs hsb ckp ckn b bb VDD VSS outbuf_ring_latch_half
XCA a VSS cparasitic c=3f
XCAB ab VSS cparasitic c=3f
XCB b VSS cparasitic c=3f
XCBB bb VSS cparasitic c=3f

* output mux, a while the clock is high and b while it is low
XMSA ma ckp VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 $ 400 mVpp at full rate at 125 C with the tank at 0.3 V a side
XMSB mb ckn VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 $ 400 mVpp at full rate at 125 C with the tank at 0.3 V a side
XMA1 outn a ma VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps ma high enough for the clock device to stay out of triode
XMA2 outp ab ma VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps ma high enough for the clock device to stay out of triode
XMB1 outn b mb VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps mb high enough for the clock device to stay out of triode
XMB2 outp bb mb VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ keeps mb high enough for the clock device to stay out of triode
XRO1 VDD outp VSS rppd w=2u l=2.7u $ 350 ohm, 400 mVpp at full rate with slow transistors and low R
XRO2 VDD outn VSS rppd w=2u l=2.7u $ 350 ohm, 400 mVpp at full rate with slow transistors and low R

* wire loads
XCOP outp VSS cparasitic c=5f
XCON outn VSS cparasitic c=5f
XCIP inp VSS cparasitic c=3f
XCIN inn VSS cparasitic c=3f
XC2P d2p VSS cparasitic c=3f
XC2N d2n VSS cparasitic c=3f
XC4P d4p VSS cparasitic c=3f
XC4N d4n VSS cparasitic c=3f
XC8 d8 VSS cparasitic c=5f
XCEN en VSS cparasitic c=5f
XCHF half VSS cparasitic c=5f
XCBE bias_en VSS cparasitic c=5f
XCGC gate_closed VSS cparasitic c=5f
.ends outbuf
