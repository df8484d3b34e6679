* pll_core: analog top of the synthesiser
.include bias.spice
.include refbuf.spice
.include pfd.spice
.include cp.spice
.include lpf.spice
.include vmon.spice
.include vco.spice
.include div2_cml.spice
.include div23_cml.spice
.include cml2cmos.spice
.include div23_cmos.spice
.include outbuf.spice

.subckt pll_core ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3
+ park hiz pfd_clr guard out_en out_half clk_p clk_n gate_closed VDD VSS

* bias
Xbias en vbn vbg VDD VSS bias

* reference, detector and pump
Xrefbuf ref_in ref_clk VDD VSS refbuf
Xpfd ref_clk div_clk pfd_clr guard up upb dn dnb lock_hit VDD VSS pfd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cp VDD VSS cp

* filter and control voltage monitor
Xlpf cp vctrl park VDD VSS lpf
Xvmon vctrl vbn vlo vhi VDD VSS vmon

* oscillator
Xvco vctrl b0 b1 b2 b3 vbg park vco_p vco_n VDD VSS vco

* Estimated wires from the tank to the divider and to the output buffer, 10 fF each a side,
* as the oscillator bench has them
XWdp vco_p VSS cparasitic c=10f
XWdn vco_n VSS cparasitic c=10f
XWbp vco_p VSS cparasitic c=10f
XWbn vco_n VSS cparasitic c=10f

* divide by 30: CML divide by 2, then a 2/3 chain programmed to 15
* The modulus runs back from the last cell, whose own modulus input is tied high.
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD VSS div2_cml
Xdiv23a d2_p d2_n VDD mod_a_p mod_a_n vbn d3a_p d3a_n mod_spare_p mod_spare_n VDD VSS div23_cml
Xdiv23b d3a_p d3a_n VDD mod_b_p mod_b_n vbn d3b_p d3b_n mod_a_p mod_a_n VDD VSS div23_cml
Xcml2cmos d3b_p d3b_n vbn d3b_cmos VDD VSS cml2cmos
Xdiv23c d3b_cmos VDD VDD div_clk mod_b_p mod_b_n VDD VSS div23_cmos

* output, retimed on the divide-by-2, first 2/3 and CMOS clocks of the chain
Xoutbuf vco_p vco_n d2_p d2_n d3a_p d3a_n d3b_cmos out_en out_half en vbn clk_p clk_n gate_closed
+ VDD VSS outbuf

.ends pll_core
