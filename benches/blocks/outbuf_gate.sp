blocks: output gate on pll_core, out_en falling to the gate-closed acknowledge
.include header.spice
.include netlist.spice
.include delays.param

Vdd vdd 0 {vdd}

* controls from kit buffers: bias on, band from delays.param, trim 8, Vctrl parked at
* VDD/2 with the pump in hiz and the detector clear
Vhigh hi_in 0 {vdd}
Vlow lo_in 0 0
Vb0 b0_in 0 {b0*vdd}
Vb1 b1_in 0 {b1*vdd}
Vb2 b2_in 0 {b2*vdd}
Vb3 b3_in 0 {b3*vdd}
Xen en hi_in vdd 0 sg13g2_buf_1
Xb0 b0 b0_in vdd 0 sg13g2_buf_1
Xb1 b1 b1_in vdd 0 sg13g2_buf_1
Xb2 b2 b2_in vdd 0 sg13g2_buf_1
Xb3 b3 b3_in vdd 0 sg13g2_buf_1
Xt0 t0 lo_in vdd 0 sg13g2_buf_1
Xt1 t1 lo_in vdd 0 sg13g2_buf_1
Xt2 t2 lo_in vdd 0 sg13g2_buf_1
Xt3 t3 hi_in vdd 0 sg13g2_buf_1
Xpark park hi_in vdd 0 sg13g2_buf_1
Xhiz hiz hi_in vdd 0 sg13g2_buf_1
Xclr pfd_clr hi_in vdd 0 sg13g2_buf_1
Xguard guard lo_in vdd 0 sg13g2_buf_1
Xhalf out_half lo_in vdd 0 sg13g2_buf_1

* out_en falls at 20 ns with a 50 ps edge at the buffer input. The gate opens about
* 10 ns after the start, once the dividers run and the kill has released.
Vgate gate_in 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Xout_en out_en gate_in vdd 0 sg13g2_buf_1

* reference through 50 ohm with 100 ps edges, first edge at 4 ns
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50

Xcore ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3
+ park hiz pfd_clr guard out_en out_half clk_p clk_n gate_closed vdd 0 pll_core

* logic inputs, and the sampling buffer (50 fF a side) with 20 fF of wire
XLref ref_clk 0 cparasitic c=10f
XLdiv div_clk 0 cparasitic c=10f
XLhit lock_hit 0 cparasitic c=5f
XLlo vlo 0 cparasitic c=5f
XLhi vhi 0 cparasitic c=5f
XLgc gate_closed 0 cparasitic c=5f
XSp clk_p 0 cparasitic c=70f
XSn clk_n 0 cparasitic c=70f

* The bias and the 2/3 cells start near their running state; without this the
* operating point can fail (on the bias block's pnp).
.nodeset v(xcore.vbn)=0.42 v(xcore.vbg)=0.42
.nodeset v(xcore.d3a_p)={vdd} v(xcore.d3a_n)={vdd-0.5} v(xcore.d3b_p)={vdd} v(xcore.d3b_n)={vdd-0.5}
.nodeset v(xcore.mod_a_p)={vdd} v(xcore.mod_a_n)={vdd-0.5} v(xcore.mod_b_p)={vdd} v(xcore.mod_b_n)={vdd-0.5}
.ic v(xcore.vco_p)={vdd+0.1} v(xcore.vco_n)={vdd-0.1}
.options method=trap
.control
set num_threads=1
save v(vdd) v(clk_p) v(clk_n) v(out_en) v(gate_closed)
tran 3p 32n 0 3p
let vh = v(vdd)[0]/2
set vh = "$&vh"
let t_off = -1
let t_ack = -1
let t_quiet = -1
let amp = -1
let vdiff = abs(v(clk_p) - v(clk_n))
meas tran t_off when v(out_en)=$vh fall=1
let run_from = t_off - 1e-9
meas tran amp max vdiff from=$&run_from to=$&t_off
let level = 0.1*amp
meas tran t_ack when v(gate_closed)=$vh rise=1 from=$&t_off
meas tran t_quiet when vdiff=$&level cross=last from=$&t_off to=$&t_ack

* The acknowledge must come after the output has stopped.
let out_gate_ns = (t_ack - t_off)*1e9
let gate_ack_margin_ns = (t_ack - t_quiet)*1e9
let gate_swing_v = amp
echo "out_gate_ns = $&out_gate_ns"
echo "gate_ack_margin_ns = $&gate_ack_margin_ns"
echo "gate_swing_v = $&gate_swing_v"
.endc
.end
