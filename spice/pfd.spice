* pfd: tri-state phase detector with reset delay, pulse guard and lock sampler
* Needs the kit's sg13g2_stdcell netlist beside the models.
.subckt pfd ref div clr guard up upb dn dnb lock_hit VDD VSS

* input buffers
* Both clocks get the same edge inside, so the flip-flops and the sampler delay
* lines see no difference between a sharp and a slow input.
XBR ref_i ref VDD VSS sg13g2_buf_1
XBD div_i div VDD VSS sg13g2_buf_1

* detector flip-flops
* Q drives the pulse gate alone; Q_N drives the reset, the guard and the lock samplers.
* While the reset gates hung on Q, the second flip-flop to set saw a load that depended
* on whether the first had set 0 or 30 ps before, and its pulse started up to 2 ps late.
XFU qu qu_n ref_i VDD rstb VDD VSS sg13g2_dfrbp_1
XFD qd qd_n div_i VDD rstb VDD VSS sg13g2_dfrbp_1

* reset
* The kit flip-flop takes 200 to 250 ps from RESET_B to Q, too slow and too
* uncertain to time the overlap. The C-element r (from Q_N) rises when both
* flip-flops are set and falls only once both have cleared, so it resets them without
* a partial-reset race. The delayed copy r_dn ends both output pulses at once, and the
* flip-flops are cleared only after it (r_d6), so a flip-flop's own reset never ends a
* pulse first.
XCN0 any qu_n qd_n VDD VSS sg13g2_nand2_1
XCN1 both_n qu_n qd_n VDD VSS sg13g2_or2_1
XCN2 hold_n any r VDD VSS sg13g2_nand2_1
XCN3 r both_n hold_n VDD VSS sg13g2_nand2_1
XRNR rstb r_d6 clr VDD VSS sg13g2_nor2_1

* overlap delay
* Five inverters: the pulses at the pins are 250 ps wide at zero error at fast, 352 ps
* at tt and 499 ps at slow, so the pump's switch gates stay driven for several times
* their slowest edge and every node of the pulse path has settled before a pulse ends.
XRD1 r_d1 r VDD VSS sg13g2_inv_1
XRD2 r_d2 r_d1 VDD VSS sg13g2_inv_1
XRD3 r_d3 r_d2 VDD VSS sg13g2_inv_1
XRD4 r_d4 r_d3 VDD VSS sg13g2_inv_1
XRD5 r_dn r_d4 VDD VSS sg13g2_inv_1
XRD6 r_d6 r_dn VDD VSS sg13g2_inv_1
XRC1 r_d2 VSS cparasitic c=5f

* pulse guard
* A flip-flop set alone (any, with r still low) charges the ramp through XGR, and XGD
* empties it once r rises or both have cleared. Only a lone pulse longer than about
* 0.7 ns reaches the gate threshold, so with guard high the outputs are forced off
* about 1.2 ns after a lone divider edge (typical); the overlap never counts. An RC
* ramp to half the supply depends little on VDD.
XGN any_n any r_d1 VDD VSS sg13g2_nand2_1
XGP ramp_top any_n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ switch, small against XGR
XGR ramp_top ramp VSS rppd w=0.5u l=14u $ sets the ramp time with XGC
XGD ramp any_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ empties XGC within 50 ps
XGC ramp VSS cap_cmim w=6.3u l=6.3u $ timing capacitor
XGI1 ramp_n ramp VDD VSS sg13g2_inv_1
XGI2 long ramp_n VDD VSS sg13g2_inv_1
XGK kill_n long guard VDD VSS sg13g2_nand2_1

* output gating, up side
* A NAND3 of 3 um devices and three stages to the pins; upb leaves through a pass gate
* that stands in for the middle stage, so up and upb switch together. With the kit
* NAND3 and a 2 um first stage, sa still crept up for 300 ps after a pulse started,
* so a pulse that had run longer ended up to 4 ps later and the lagging pulse shrank
* with the error. Now the two pulses end within 0.05 ps of each other at errors of 0 to
* 150 ps (tt), and the pulse-width difference follows the error within 2%.
XUNa su qu Un1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3, stack of three, pulls su down at the pulse start
XUNb Un1 r_dn Un2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3 stack
XUNc Un2 kill_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3 stack
XUPa su qu VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up
XUPb su r_dn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up, ends the pulse
XUPc su kill_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up
XUP1 sa su VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ first stage, settles sa within the overlap
XUN1 sa su VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ first stage
XUP2 sb sa VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ second stage
XUN2 sb sa VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ second stage
XUTN sa_t VDD sa VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ always-on pass gate, delay of the second stage
XUTP sa_t VSS sa VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate, p half
XUP3 up sb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ driver for the pump pin and 10 fF of wire
XUN3 up sb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ driver
XUP4 upb sa_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ driver, same as up
XUN4 upb sa_t VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ driver

* output gating, dn side
XDNa sd qd Dn1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3, stack of three, pulls sd down at the pulse start
XDNb Dn1 r_dn Dn2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3 stack
XDNc Dn2 kill_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ NAND3 stack
XDPa sd qd VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up
XDPb sd r_dn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up, ends the pulse
XDPc sd kill_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ NAND3 pull-up
XDP1 da sd VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ first stage, settles da within the overlap
XDN1 da sd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ first stage
XDP2 db da VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ second stage
XDN2 db da VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ second stage
XDTN da_t VDD da VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ always-on pass gate, delay of the second stage
XDTP da_t VSS da VDD sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate, p half
XDP3 dn db VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ driver for the pump pin and 10 fF of wire
XDN3 dn db VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ driver
XDP4 dnb da_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ driver, same as dn
XDN4 dnb da_t VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ driver

* lock samplers
* Each flip-flop's own edge, delayed by five loaded inverters, samples whether the
* other flip-flop has been set yet. A hit therefore means one clock led the other by
* more than the delay less the sampler's setup, whatever the overlap. Q_N carries the
* delay, so the pulse path sees no new load.
XLCI clr_n clr VDD VSS sg13g2_inv_1
XLR1 ref_d1 qu_n VDD VSS sg13g2_inv_1
XLR2 ref_d2 ref_d1 VDD VSS sg13g2_inv_1
XLR3 ref_d3 ref_d2 VDD VSS sg13g2_inv_1
XLR4 ref_d4 ref_d3 VDD VSS sg13g2_inv_1
XLR5 ref_d ref_d4 VDD VSS sg13g2_inv_1
XLRC1 ref_d1 VSS cparasitic c=3f
XLRC2 ref_d2 VSS cparasitic c=3f
XLRC3 ref_d3 VSS cparasitic c=3f
XLRC4 ref_d4 VSS cparasitic c=3f
XLD1 div_d1 qd_n VDD VSS sg13g2_inv_1
XLD2 div_d2 div_d1 VDD VSS sg13g2_inv_1
XLD3 div_d3 div_d2 VDD VSS sg13g2_inv_1
XLD4 div_d4 div_d3 VDD VSS sg13g2_inv_1
XLD5 div_d div_d4 VDD VSS sg13g2_inv_1
XLDC1 div_d1 VSS cparasitic c=3f
XLDC2 div_d2 VSS cparasitic c=3f
XLDC3 div_d3 VSS cparasitic c=3f
XLDC4 div_d4 VSS cparasitic c=3f
XLSR hit_r hit_r_n ref_d qd_n clr_n VDD VSS sg13g2_dfrbp_1
XLSD hit_d hit_d_n div_d qu_n clr_n VDD VSS sg13g2_dfrbp_1
XLO lock_hit hit_r hit_d VDD VSS sg13g2_or2_1

* wire to the pump and the logic
XW1 up VSS cparasitic c=10f
XW2 upb VSS cparasitic c=10f
XW3 dn VSS cparasitic c=10f
XW4 dnb VSS cparasitic c=10f
XW5 lock_hit VSS cparasitic c=10f

.ends pfd
