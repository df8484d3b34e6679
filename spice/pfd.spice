* pfd: tri-state phase detector with reset delay, pulse guard and lock sampler
* Needs the kit's sg13g2_stdcell netlist beside the models.
.subckt pfd ref div clr guard up upb dn dnb lock_hit VDD VSS

* input buffers
* Both clocks get the same edge inside, so the flip-flops and the sampler delay
* lines see no difference between a sharp and a slow input.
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

* lock samplers
* The sampling delay is the end of a zero-error pulse plus about 0.15 ns. It is
* built from the same kind of gates as the pulse path, so both move together
* across corners and the threshold scales instead of collapsing.
XLA any_g_n qu qd r_dn VDD VSS sg13g2_o21ai_1
XLI1 any_g any_g_n VDD VSS sg13g2_inv_1
XLCI clr_n clr VDD VSS sg13g2_inv_1
XLDR1 ref_d1 ref_i VDD VSS sg13g2_dlygate4sd3_1
XLDR2 ref_d2 ref_d1 VDD VSS sg13g2_dlygate4sd3_1
XLDR3 ref_d3 ref_d2 VDD VSS sg13g2_inv_1
XLDR4 ref_d ref_d3 VDD VSS sg13g2_inv_1
XLDRC ref_d3 VSS cparasitic c=3f
XLDD1 div_d1 div_i VDD VSS sg13g2_dlygate4sd3_1
XLDD2 div_d2 div_d1 VDD VSS sg13g2_dlygate4sd3_1
XLDD3 div_d3 div_d2 VDD VSS sg13g2_inv_1
XLDD4 div_d div_d3 VDD VSS sg13g2_inv_1
XLDDC div_d3 VSS cparasitic c=3f
XLSR hit_r hit_r_n ref_d any_g clr_n VDD VSS sg13g2_dfrbp_1
XLSD hit_d hit_d_n div_d any_g clr_n VDD VSS sg13g2_dfrbp_1
XLO lock_hit hit_r hit_d VDD VSS sg13g2_or2_1

* wire to the pump and the logic
XW1 up VSS cparasitic c=10f
XW2 upb VSS cparasitic c=10f
XW3 dn VSS cparasitic c=10f
XW4 dnb VSS cparasitic c=10f
XW5 lock_hit VSS cparasitic c=10f

.ends pfd
