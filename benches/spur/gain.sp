Oscillator gain of the reference spur bench
.include header.spice
.include netlist.spice
.include levels.spice
.include spur_params.spice
.include gain_points.spice
.options method=trap chgtol=1e-18
.param vc=vc_mid

Vdd VDD 0 {vdd}

* band bits and bias enable, each through 100 ohm
Ven en_src 0 {vdd}
Ren en_src en 100
Vb0 b0_src 0 {vdd*band0}
Rb0 b0_src b0 100
Vb1 b1_src 0 {vdd*band1}
Rb1 b1_src b1 100
Vb2 b2_src 0 {vdd*band2}
Rb2 b2_src b2 100
Vb3 b3_src 0 {vdd*band3}
Rb3 b3_src b3 100

Xbias en vbn vbg VDD 0 bias
.include bias_ic.spice

* Vctrl behind copies of R3 and C3, as the varactors see the filter
Vc vc_src 0 {vc}
XR3 vc_src vctrl 0 rppd w=2u l=38.2u
XC3 vctrl 0 cap_cmim w=11.6u l=11.6u

* oscillator, its wires and its loads as in pll_core, tail filter in as in lock
Xvco vctrl b0 b1 b2 b3 vbg 0 vco_p vco_n VDD 0 vco
XWdp vco_p 0 cparasitic c=10f
XWdn vco_n 0 cparasitic c=10f
XWbp vco_p 0 cparasitic c=10f
XWbn vco_n 0 cparasitic c=10f
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD 0 div2_cml
* first 2/3 cell's input, estimated
XLd2p d2_p 0 cparasitic c=20f
XLd2n d2_n 0 cparasitic c=20f
.include div2_state.spice
* The output buffer's tank side as the oscillator bench estimates it, 67 fF a side.
* The real outbuf makes the run about eight times slower.
XLBp vco_p 0 cparasitic c=67f
XLBn vco_n 0 cparasitic c=67f

* tank kicked 0.1 V either side of the supply
.ic v(vco_p)={vdd + 0.1} v(vco_n)={vdd - 0.1}

* One control voltage a run, set on the command line (ngspice -D point=N): point 1 is the
* preset and points 0 and 2 lie a step below and above it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if $point = 0
  alterparam vc = vc_low
end
if $point = 1
  alterparam vc = vc_mid
end
if $point = 2
  alterparam vc = vc_high
end
reset
save v(vco_p) v(vco_n)
tran 1p $tstop 0 $tmax

* a run that stops short on a too-small step is run once more at a 2 ps step
let tend = $tstop
if vecmax(time) < 0.999*tend
  reset
  tran 1p $tstop 0 2p
  echo "note: point $point retried at a 2 ps step"
end
wrdata gain{$point}.txt v(vco_p) v(vco_n)
quit
.endc
.end
