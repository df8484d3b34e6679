* pfd: tri-state phase detector with reset delay, pulse guard and lock sampler
* Needs the kit's sg13g2_stdcell netlist beside the models.
.subckt pfd ref div clr guard up upb dn dnb lock_hit VDD VSS

* input buffers
* Both clocks get the same edge inside, so the flip-flops see no difference
* between a sharp and a slow input.
XBR ref_i ref VDD VSS sg13g2_buf_1
XBD div_i div VDD VSS sg13g2_buf_1

* detector flip-flops
XFU qu qu_n ref_i VDD rstb VDD VSS sg13g2_dfrbp_1
XFD qd qd_n div_i VDD rstb VDD VSS sg13g2_dfrbp_1

* reset
* The kit flip-flop takes 220 to 250 ps from RESET_B to Q at typical, too slow
* to time the overlap. The C-element r rises when both flip-flops are set and
* falls only once both have cleared, so it resets them without a partial-reset
* race. The delayed copy of r ends the output pulses, which sets the overlap.
XCN1 both_n qu qd VDD VSS sg13g2_nand2_1
XCN2 hold_n qu qd r VDD VSS sg13g2_o21ai_1
XCN3 r both_n hold_n VDD VSS sg13g2_nand2_1
XRNR rstb r clr VDD VSS sg13g2_nor2_1

* overlap delay
XRD1 r_d1 r VDD VSS sg13g2_inv_1
XRD2 r_d2 r_d1 VDD VSS sg13g2_inv_1
XRD3 r_dn r_d2 VDD VSS sg13g2_inv_1
XRC1 r_d2 VSS cparasitic c=5f

* pulse guard
* Either pulse charges the ramp through XGR, and XGD empties it as soon as both
* are low. Only a pulse longer than about 0.7 ns reaches the gate threshold, so
* with guard high the outputs are forced off about 1.2 ns after a lone divider
* edge (typical). An RC ramp to half the supply depends little on VDD.
XGN any_n qu qd VDD VSS sg13g2_nor2_1
XGP ramp_top any_n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ switch, small against XGR
XGR ramp_top ramp VSS rppd w=0.5u l=14u $ sets the ramp time with XGC
XGD ramp any_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ empties XGC within 50 ps
XGC ramp VSS cap_cmim w=6.3u l=6.3u $ timing capacitor
XGI1 ramp_n ramp VDD VSS sg13g2_inv_1
XGI2 long ramp_n VDD VSS sg13g2_inv_1
XGK kill_n long guard VDD VSS sg13g2_nand2_1

* output gating, up side
XUN su qu r_dn kill_n VDD VSS sg13g2_nand3_1
XUP1 su_n su VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ buffer stage, matches the pass gate delay
XUN1 su_n su VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer stage
XUTN up_t VDD su VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ always-on pass gate, delay of one inverter
XUTP up_t VSS su VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ pass gate, p half
XUP2 up up_t VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 $ driver for 25 fF of switch gate and wire
XUN2 up up_t VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ driver
XUP3 upb su_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 $ driver, same as up
XUN3 upb su_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ driver

* output gating, dn side
XDN sd qd r_dn kill_n VDD VSS sg13g2_nand3_1
XDP1 sd_n sd VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ buffer stage, as up side
XDN1 sd_n sd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ buffer stage
XDTN dn_t VDD sd VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass gate, as up side
XDTP dn_t VSS sd VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 $ pass gate, p half
XDP2 dn dn_t VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 $ driver, as up side
XDN2 dn dn_t VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ driver
XDP3 dnb sd_n VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 $ driver
XDN3 dnb sd_n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 $ driver

* lock samplers clocked through a copy of the reset path
* Each sampler is clocked from its own flip-flop's Q_N through a copy of the gates
* that end the pulse, so at zero error its edge follows the fall of any_g at every
* corner and only the five margin stages and the sampler's setup set the threshold.
* The kit's delay cells slowed less than these gates towards slow and cold, which
* left no threshold there. Q_N was unused, so the pulse path sees no new load.
XLA any_g_n qu qd r_dn VDD VSS sg13g2_o21ai_1 $ any pulse still on, same cell as its copies
XLI1 any_g any_g_n VDD VSS sg13g2_inv_1 $ sampled level, drives the two sampler D pins
XLCI clr_n clr VDD VSS sg13g2_inv_1 $ holds the samplers clear with the detector

* reference side, from qu_n
XLRQ ref_q qu_n VDD VSS sg13g2_inv_1 $ as the flip-flop's own Q stage, so the copy starts on a rising edge as qu does
XLRN1 ref_both_n ref_q VDD VDD VSS sg13g2_nand2_1 $ copy of XCN1, qu's pin, other input high
XLRN2 ref_r ref_both_n VDD VDD VSS sg13g2_nand2_1 $ copy of XCN3, hold_n high as when r rises
XLRD1 ref_r1 ref_r VDD VSS sg13g2_inv_1 $ copy of XRD1
XLRD2 ref_r2 ref_r1 VDD VSS sg13g2_inv_1 $ copy of XRD2
XLRD3 ref_r3 ref_r2 VDD VSS sg13g2_inv_1 $ copy of XRD3
XLRDC ref_r2 VSS cparasitic c=5f $ copy of XRC1
XLRA ref_a_n VDD VSS ref_r3 VDD VSS sg13g2_o21ai_1 $ copy of XLA with A1 high and A2 low, as one of qu and qd is high when the pulse ends
XLRI ref_a ref_a_n VDD VSS sg13g2_inv_1 $ copy of XLI1
XLRM1 ref_m1 ref_a VDD VSS sg13g2_inv_1 $ margin stage, the five with their 8 fF set the 50 to 300 ps threshold
XLRM2 ref_m2 ref_m1 VDD VSS sg13g2_inv_1 $ margin stage
XLRM3 ref_m3 ref_m2 VDD VSS sg13g2_inv_1 $ margin stage
XLRM4 ref_m4 ref_m3 VDD VSS sg13g2_inv_1 $ margin stage
XLRM5 ref_s ref_m4 VDD VSS sg13g2_inv_1 $ margin stage, drives the sampler clock
XLRC1 ref_m1 VSS cparasitic c=8f $ margin load
XLRC2 ref_m2 VSS cparasitic c=8f $ margin load
XLRC3 ref_m3 VSS cparasitic c=8f $ margin load
XLRC4 ref_m4 VSS cparasitic c=8f $ margin load

* divider side, from qd_n
XLDQ div_q qd_n VDD VSS sg13g2_inv_1 $ as the flip-flop's own Q stage
XLDN1 div_both_n VDD div_q VDD VSS sg13g2_nand2_1 $ copy of XCN1, qd's pin, other input high
XLDN2 div_r div_both_n VDD VDD VSS sg13g2_nand2_1 $ copy of XCN3
XLDD1 div_r1 div_r VDD VSS sg13g2_inv_1 $ copy of XRD1
XLDD2 div_r2 div_r1 VDD VSS sg13g2_inv_1 $ copy of XRD2
XLDD3 div_r3 div_r2 VDD VSS sg13g2_inv_1 $ copy of XRD3
XLDDC div_r2 VSS cparasitic c=5f $ copy of XRC1
XLDA div_a_n VDD VSS div_r3 VDD VSS sg13g2_o21ai_1 $ copy of XLA, A1 high and A2 low
XLDI div_a div_a_n VDD VSS sg13g2_inv_1 $ copy of XLI1
XLDM1 div_m1 div_a VDD VSS sg13g2_inv_1 $ margin stage, as the reference side
XLDM2 div_m2 div_m1 VDD VSS sg13g2_inv_1 $ margin stage
XLDM3 div_m3 div_m2 VDD VSS sg13g2_inv_1 $ margin stage
XLDM4 div_m4 div_m3 VDD VSS sg13g2_inv_1 $ margin stage
XLDM5 div_s div_m4 VDD VSS sg13g2_inv_1 $ margin stage, drives the sampler clock
XLDC1 div_m1 VSS cparasitic c=8f $ margin load
XLDC2 div_m2 VSS cparasitic c=8f $ margin load
XLDC3 div_m3 VSS cparasitic c=8f $ margin load
XLDC4 div_m4 VSS cparasitic c=8f $ margin load

* samplers
XLSR hit_r hit_r_n ref_s any_g clr_n VDD VSS sg13g2_dfrbp_1 $ kit minimum, one per side
XLSD hit_d hit_d_n div_s any_g clr_n VDD VSS sg13g2_dfrbp_1 $ kit minimum
XLO lock_hit hit_r hit_d VDD VSS sg13g2_or2_1 $ drives the wire and the logic input

* wire to the pump and the logic
XW1 up VSS cparasitic c=10f
XW2 upb VSS cparasitic c=10f
XW3 dn VSS cparasitic c=10f
XW4 dnb VSS cparasitic c=10f
XW5 lock_hit VSS cparasitic c=10f

.ends pfd
