blocks: divider delay from the tank and reference buffer delay
.include header.spice
.include netlist.spice
.include levels.spice
.include delays.param

Vdd vdd 0 {vdd}
Ren vdd en 100
Xbias en vbn vbg vdd 0 bias
XLbn vbn 0 cparasitic c=5p
XLbg vbg 0 cparasitic c=3p

* Tank stand-in at 6 GHz with the swing of the band nearest 6 GHz (delays.param),
* 100 ohm a side. A deck with the oscillator itself found no operating point with
* the divider chain on its tank.
VTp tp 0 dc {vdd} sin({vdd} {amp} 6e9 0 0 0)
VTn tn 0 dc {vdd} sin({vdd} {amp} 6e9 0 0 180)
RTp tp vco_p 100
RTn tn vco_n 100

* The output buffer stands as its input load, its 10 um coupling capacitor in series
* with about 60 fF of clock gates and 10 fF of wire a side.
XLtp vco_p 0 cparasitic c=55f
XLtn vco_n 0 cparasitic c=55f

* divider chain as wired in pll_core
Xdiv2 vco_p vco_n vbn d2_p d2_n vdd 0 div2_cml
Xdiv23a d2_p d2_n vdd mod_a_p mod_a_n vbn d3a_p d3a_n mod_spare_p mod_spare_n vdd 0 div23_cml
Xdiv23b d3a_p d3a_n vdd mod_b_p mod_b_n vbn d3b_p d3b_n mod_a_p mod_a_n vdd 0 div23_cml
Xcml2cmos d3b_p d3b_n vbn d3b_cmos vdd 0 cml2cmos
Xdiv23c d3b_cmos vdd vdd div_clk mod_b_p mod_b_n vdd 0 div23_cmos

* reference through 50 ohm with 100 ps edges, first edge at 4 ns
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf

* both clocks into the detector, held clear, and the logic
Rclr vdd clr 1k
Rguard 0 guard 1k
Xpfd ref_clk div_clk clr guard up upb dn dnb lock_hit vdd 0 pfd
XLref ref_clk 0 cparasitic c=10f
XLdiv div_clk 0 cparasitic c=10f
XLhit lock_hit 0 cparasitic c=5f

* Start: the bias block at its own operating point (bias_ic.spice, from bias_op.sp at
* this corner), the chain in one of its states, the detector held clear and both clocks
* static until their first edge.
.include bias_ic.spice
.include div2_state.spice
.include chain_state.spice

.options method=trap
.control
set num_threads=1

save v(vdd) v(vco_p) v(vco_n) v(d2_p) v(d2_n) v(d3a_p) v(d3a_n) v(d3b_p) v(d3b_n) v(d3b_cmos) v(div_clk) v(ref_in) v(ref_clk)
tran 3p 13n 0 3p
let vh = v(vdd)[0]/2
set vh = "$&vh"
let t_div = -1
let t_prev = -1
let t_cmos = -1
let t_d3b = -1
let t_d3a = -1
let t_d2 = -1
let t_tank = -1
let t_tank0 = -1
let t_in = -1
let t_ref = -1

* the last divider edge, walked back a stage at a time to the tank
meas tran t_div when v(div_clk)=$vh rise=last
let before = t_div - 2.5e-9
meas tran t_prev when v(div_clk)=$vh rise=last to=$&before
meas tran t_cmos when v(d3b_cmos)=$vh cross=last to=$&t_div
meas tran t_d3b when v(d3b_p)=v(d3b_n) cross=last to=$&t_cmos
meas tran t_d3a when v(d3a_p)=v(d3a_n) cross=last to=$&t_d3b
meas tran t_d2 when v(d2_p)=v(d2_n) cross=last to=$&t_d3a
meas tran t_tank when v(vco_p)=v(vco_n) rise=last to=$&t_d2
let back = t_tank - 1e-12
meas tran t_tank0 when v(vco_p)=v(vco_n) rise=last to=$&back
let tank_period = t_tank - t_tank0
let period_cycles = (t_div - t_prev)/tank_period

* reference buffer, source at half swing to its output at VDD/2
meas tran t_in when v(ref_in)=$vh rise=1
meas tran t_ref when v(ref_clk)=$vh rise=1

let div_delay_ps = (t_div - t_tank)*1e12
let ref_delay_ps = (t_ref - t_in)*1e12
let tank_ghz = 1e-9/tank_period
echo "div_delay_ps = $&div_delay_ps"
echo "ref_delay_ps = $&ref_delay_ps"
echo "div_period_cycles = $&period_cycles"
echo "delay_tank_ghz = $&tank_ghz"
.endc
.end
