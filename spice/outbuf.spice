* outbuf: CML output buffer with its own divide-by-2, glitch-free rate select and gate

* Synchroniser latch, transparent while ck is high
* The clock devices sit at the bottom with their sources on VSS and take the AC-coupled
* tank swing on their gates, so only two devices stand between the loads and VSS.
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

* Ring latch, transparent while ck is high, q = d AND NOT k
* The kill device is three times the data device, so k high wins over d high by half the
* swing while d toggles as a plain differential pair when k is low.
.subckt outbuf_ring_latch d db k ck ckb q qb VDD VSS
XRP VDD q VSS rppd w=1u l=1.9u $ 500 ohm, 0.4 V swing at 800 uA
XRN VDD qb VSS rppd w=1u l=1.9u $ 500 ohm, 0.4 V swing at 800 uA
XMD1 qb d track VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 800 uA with 0.4 V
XMD2 q db track VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 800 uA with 0.4 V
XMK q k track VSS sg13_lv_nmos w=15u l=0.13u ng=6 $ three times the data device
XMH1 qb q hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ loop gain above 2
XMH2 q qb hold VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ loop gain above 2
XMC1 track ck VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ about 800 uA at the clock peak
XMC2 hold ckb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ about 800 uA at the clock peak
.ends outbuf_ring_latch

* Kill driver, the last synchroniser latch, transparent while ck is high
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

.subckt outbuf inp inn en half vbn outp outn VDD VSS

* tank clock, AC coupled onto the clock devices
XCKP inp ckp cap_cmim w=10u l=10u $ 150 fF, about 2.5 times the clock gates on each side
XCKN inn ckn cap_cmim w=10u l=10u $ 150 fF, about 2.5 times the clock gates on each side
XRKP ckp vck VSS rppd w=0.5u l=20u $ 10 kohm, 2 ns against a 167 ps period
XRKN ckn vck VSS rppd w=0.5u l=20u $ 10 kohm, 2 ns against a 167 ps period
XCCP ckp VSS cparasitic c=8f
XCCN ckn VSS cparasitic c=8f

* clock DC level, a diode at the clock devices' current density
XMCKM vck_mirror vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ 20 uA
XMCKP1 vck_mirror vck_mirror VDD VDD sg13_lv_pmos w=4u l=0.5u $ mirror into the diode
XMCKP2 vck vck_mirror VDD VDD sg13_lv_pmos w=4u l=0.5u $ mirror into the diode
XMCK vck vck VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 50 uA/um, puts the clock peak near 1 V so the slow corner still toggles
XCVCK vck VSS cap_cmim w=10u l=10u $ holds vck against clock feedthrough

* CMOS controls to rail-to-rail pairs
XIE1 enb en VDD VSS sg13g2_inv_1
XIE2 enp enb VDD VSS sg13g2_inv_1
XIH1 halfb half VDD VSS sg13g2_inv_1
XIH2 halfp halfb VDD VSS sg13g2_inv_1

* enable synchroniser, four latches ending transparent on the clock-high phase
* Enable takes one clock cycle more than half, so a write of both opens the gate only
* after the rate has changed.
XE1 enp enb ckn ckp e1 e1b VDD VSS outbuf_sync_latch
XE2 e1 e1b ckp ckn e2 e2b VDD VSS outbuf_sync_latch
XE3 e2 e2b ckn ckp e3 e3b VDD VSS outbuf_sync_latch
XE4 e3 e3b ckp ckn es esb VDD VSS outbuf_drive_latch

* half synchroniser, two latches ending transparent on the clock-low phase
XH1 halfp halfb ckp ckn h1 h1b VDD VSS outbuf_sync_latch
XH2 h1 h1b ckn ckp hs hsb VDD VSS outbuf_drive_latch

* Pattern ring. a sets the clock-high half cycles and b the clock-low ones, with
* a = en AND NOT b and b = a AND half. Off gives 0 0, full rate 1 0, and half rate
* toggles as a divide-by-2. Every output pulse is made of whole half cycles.
XLA bb b esb ckn ckp a ab VDD VSS outbuf_ring_latch
XLB a ab hsb ckp ckn b bb VDD VSS outbuf_ring_latch
XCA a VSS cparasitic c=3f
XCAB ab VSS cparasitic c=3f
XCB b VSS cparasitic c=3f
XCBB bb VSS cparasitic c=3f

* output mux, a while the clock is high and b while it is low
XMSA ma ckp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ about 1 mA at the clock peak
XMSB mb ckn VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ about 1 mA at the clock peak
XMA1 outn a ma VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ steers 1 mA with 0.4 V, small to keep the ring fast
XMA2 outp ab ma VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ steers 1 mA with 0.4 V, small to keep the ring fast
XMB1 outn b mb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ steers 1 mA with 0.4 V, small to keep the ring fast
XMB2 outp bb mb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ steers 1 mA with 0.4 V, small to keep the ring fast
XRO1 VDD outp VSS rppd w=2u l=2.3u $ 300 ohm, 0.3 V swing, 25 ps with the sampler load
XRO2 VDD outn VSS rppd w=2u l=2.3u $ 300 ohm, 0.3 V swing, 25 ps with the sampler load

* wire loads
XCOP outp VSS cparasitic c=5f
XCON outn VSS cparasitic c=5f
XCIP inp VSS cparasitic c=3f
XCIN inn VSS cparasitic c=3f
XCEN en VSS cparasitic c=5f
XCHF half VSS cparasitic c=5f
.ends outbuf
