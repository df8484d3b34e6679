* div23_cml
.subckt div23_cml inp inn p modinp modinn vbn outp outn modoutp modoutn VDD VSS

* Three of the four latches take an AND at their input. Each input that can force a
* false pulls q low from one side of a shared source node, against one device on vref
* on the qn side. That keeps the AND in one level, which 1.14 V has no room to stack.

* vref, a little above mid-swing
* At 0.18 V below VDD a high input hardly beat the double-width reference device, and the
* prescaler stopped toggling at 3.3 GHz at the slow corner. 0.23 V still keeps the low side clear.
XRR VDD vref VSS rppd w=1u l=44u $ 11.6 k, 0.23 V below VDD at one unit of sink current
XMR vref vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=1 $ 20 uA
XCR vref VSS cap_cmim w=8u l=8u $ 96 fF, holds vref against kickback

* p inverter
XMPI pb p VDD VDD sg13_lv_pmos w=1u l=0.13u $ static, minimum-ish
XMNI pb p VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static

* P1, transparent while the clock is low: a = not Fo and not sw
XRAP VDD a VSS rppd w=1u l=5.9u $ 1.6 k, 0.7 V swing at 0.44 mA
XRAN VDD ab VSS rppd w=1u l=5.9u $ 1.6 k
XMA1 a outp sa VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ Fo high forces false
XMA2 a swp sa VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ sw high forces false
XMA3 ab vref sa VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ reference, double width for headroom
XMA4 a ab ha VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMA5 ab a ha VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMA6 sa inn ta VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMA7 ha inp ta VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMA8 ta vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=22 $ 440 uA tail

* P2, transparent while the clock is high: Fo = a
XRBP VDD outp VSS rppd w=1u l=5.9u $ 1.6 k
XRBN VDD outn VSS rppd w=1u l=5.9u $ 1.6 k
XMB1 outn a sb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ data pair
XMB2 outp ab sb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ data pair
XMB4 outn outp hb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMB5 outp outn hb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMB6 sb inp tb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMB7 hb inn tb VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMB8 tb vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=22 $ 440 uA tail

* E1, transparent while the clock is low: modout = modin and Fo
XRCP VDD modoutp VSS rppd w=1u l=5.9u $ 1.6 k
XRCN VDD modoutn VSS rppd w=1u l=5.9u $ 1.6 k
XMC1 modoutp modinn sc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ modin low forces false
XMC2 modoutp outn sc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ Fo low forces false
XMC3 modoutn vref sc VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ reference
XMC4 modoutp modoutn hc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMC5 modoutn modoutp hc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMC6 sc inn tc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMC7 hc inp tc VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMC8 tc vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=22 $ 440 uA tail

* E2, transparent while the clock is high: sw = modout and p
XRDP VDD swp VSS rppd w=1u l=5.9u $ 1.6 k
XRDN VDD swn VSS rppd w=1u l=5.9u $ 1.6 k
XMD1 swp modoutn sd VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ modout low forces false
XMD2 swp pb sd VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ p low forces false
XMD3 swn vref sd VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ reference
XMD4 swp swn hd VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMD5 swn swp hd VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ latch pair
XMD6 sd inp td VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMD7 hd inn td VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ clock pair
XMD8 td vbn VSS VSS sg13_lv_nmos w=2u l=0.5u m=22 $ 440 uA tail

* wires to the next cell and back to the previous one
XWOP outp VSS cparasitic c=5f
XWON outn VSS cparasitic c=5f
XWMP modoutp VSS cparasitic c=5f
XWMN modoutn VSS cparasitic c=5f
.ends
