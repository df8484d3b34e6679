Divider and reference buffer delays for the two-run loop bench
.include header.spice
.include netlist.spice
.include levels.spice
.include tworun_params.spice
.options method=trap

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}
.include controls.spice
Xbias en vbn vbg VDD 0 bias

* tank stand-in at the fitted swing, 100 ohm a side
VTP tp 0 dc {vcm} sin({vcm} {amp} {ftarget} 0 0 0)
VTN tn 0 dc {vcm} sin({vcm} {amp} {ftarget} 0 0 180)
RTP tp vco_p 100
RTN tn vco_n 100

* chain as wired in pll_core
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD 0 div2_cml
Xdiv23a d2_p d2_n VDD mod_a_p mod_a_n vbn d3a_p d3a_n mod_spare_p mod_spare_n VDD 0 div23_cml
Xdiv23b d3a_p d3a_n VDD mod_b_p mod_b_n vbn d3b_p d3b_n mod_a_p mod_a_n VDD 0 div23_cml
Xcml2cmos d3b_p d3b_n vbn d3b_cmos VDD 0 cml2cmos
Xdiv23c d3b_cmos VDD VDD div_clk mod_b_p mod_b_n VDD 0 div23_cmos

* reference through 50 ohm with 100 ps edges, first edge at 4 ns
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk VDD 0 refbuf

* both clocks loaded by the detector, held clear, and the logic
Xpfd ref_clk div_clk ctl_hi guard up upb dn dnb lock_hit VDD 0 pfd
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f

* start: the bias block at its own operating point, the chain in one of its states
.include bias_ic.spice
.include div2_state.spice
.include chain_state.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vco_p) v(vco_n) v(d2_p) v(d2_n) v(d3a_p) v(d3a_n) v(d3b_p) v(d3b_n) v(d3b_cmos) v(div_clk) v(ref_clk)
tran 1p 22n 0 $tmax
let t_div = -1
let t_prev = -1
let t_cmos = -1
let t_d3b = -1
let t_d3a = -1
let t_d2 = -1
let t_in = -1
let t_ref = -1

* one divider edge, walked back a stage at a time to the tank edge that caused it
meas tran t_div when v(div_clk)=$vhalf rise=last
let before = t_div - 2.5e-9
set before = "$&before"
meas tran t_prev when v(div_clk)=$vhalf rise=last to=$before
set before = "$&t_div"
meas tran t_cmos when v(d3b_cmos)=$vhalf rise=last to=$before
set before = "$&t_cmos"
meas tran t_d3b when v(d3b_p)=v(d3b_n) rise=last to=$before
set before = "$&t_d3b"
meas tran t_d3a when v(d3a_p)=v(d3a_n) rise=last to=$before
set before = "$&t_d3a"
meas tran t_d2 when v(d2_p)=v(d2_n) rise=last to=$before
set before = "$&t_d2"
meas tran t_in when v(vco_p)=v(vco_n) fall=last to=$before
let div_period = t_div - t_prev
let div_delay = t_div - t_in
echo div_period_s = $&div_period
echo div_delay_s = $&div_delay

meas tran t_ref when v(ref_clk)=$vhalf rise=2
let ref_delay = t_ref - 9.05e-9
echo ref_delay_s = $&ref_delay

* edges of div_clk, 10 to 90%, for the settling run's stand-in to match
let v10 = 0.2*$vhalf
let v90 = 1.8*$vhalf
set v10 = "$&v10"
set v90 = "$&v90"
let rise_top = -1
let rise_foot = -1
let fall_foot = -1
let fall_top = -1
meas tran rise_top when v(div_clk)=$v90 rise=last
set before = "$&rise_top"
meas tran rise_foot when v(div_clk)=$v10 rise=last to=$before
meas tran fall_foot when v(div_clk)=$v10 fall=last
set before = "$&fall_foot"
meas tran fall_top when v(div_clk)=$v90 fall=last to=$before
let div_rise = rise_top - rise_foot
let div_fall = fall_foot - fall_top
echo div_rise_s = $&div_rise
echo div_fall_s = $&div_fall
quit
.endc
.end
