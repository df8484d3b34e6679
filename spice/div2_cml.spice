* div2_cml
.subckt div2_cml inp inn vbn outp outn VDD VSS

* input coupling from the tank
XCCP inp ckp cap_cmim w=10u l=10u $ 150 fF, about 4x the clock gate load
XCCN inn ckn cap_cmim w=10u l=10u $ 150 fF
XRBP ckp vcm VSS rppd w=1u l=38u $ 10 k, high-pass corner near 0.1 GHz
XRBN ckn vcm VSS rppd w=1u l=38u $ 10 k

* clock common mode at 0.8 VDD
* The clock pairs work as switches, so a high common mode buys tail headroom.
XRT VDD vcm VSS rppd w=1u l=16u $ 4.2 k, with the bottom leg 57 uA at 1.2 V
XRB vcm VSS VSS rppd w=1u l=64u $ 16.7 k
XCV vcm VSS cap_cmim w=10u l=10u $ holds vcm against clock kickback

* master latch, tracks while ckp is high
XRMP VDD mp VSS rppd w=2u l=3.2u $ 450 ohm, 0.7 V swing at 1.5 mA, less R starves the latch gain
XRMN VDD mn VSS rppd w=2u l=3.2u $ 450 ohm
XMDM1 mn outn sm VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ data pair, narrower than the latch pair and still fast enough at 6.6 GHz, slow
XMDM2 mp outp sm VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ data pair
XMLM1 mn mp hm VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ latch pair, wider than the data pair so it holds near a slow clock crossing
XMLM2 mp mn hm VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ latch pair
XMCM1 sm ckp tm VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ clock pair
XMCM2 hm ckn tm VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ clock pair
XMTM tm vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=75 $ 1.5 mA tail, 1 mA starved the 2/3 clock at slow

* slave latch, tracks while ckn is high
XRSP VDD outp VSS rppd w=2u l=3.2u $ 450 ohm
XRSN VDD outn VSS rppd w=2u l=3.2u $ 450 ohm
XMDS1 outn mp ss VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ data pair
XMDS2 outp mn ss VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ data pair
XMLS1 outn outp hs VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ latch pair
XMLS2 outp outn hs VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ latch pair
XMCS1 ss ckn ts VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ clock pair
XMCS2 hs ckp ts VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ clock pair
XMTS ts vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=75 $ 1.5 mA tail

* wires to the first 2/3 cell
* The two loads differ by 1 fF on purpose. A perfectly balanced toggle ring stays at its
* metastable point in simulation, and the difference starts it as mismatch would in silicon.
XWP outp VSS cparasitic c=5f
XWN outn VSS cparasitic c=6f
.ends
