Oscillator fit for the two-run loop bench
.include header.spice
.include netlist.spice
.include levels.spice
.include tworun_params.spice
.options method=trap
.param vc=vc_mid

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}
.include controls.spice
Xbias en vbn vbg VDD 0 bias
.include bias_ic.spice

* control voltage through copies of the filter's R3, C3 and wire
Vc vc_src 0 {vc}
XR3 vc_src vctrl 0 rppd w=2u l=38.2u
XC3 vctrl 0 cap_cmim w=11.6u l=11.6u
XWvc vctrl 0 cparasitic c=20f

* oscillator with its loads in pll_core
* The first 2/3 cell's input is an estimated 20 fF.
Xvco vctrl b0 b1 b2 b3 vbg park vco_p vco_n VDD 0 vco
XWdp vco_p 0 cparasitic c=10f
XWdn vco_n 0 cparasitic c=10f
XWbp vco_p 0 cparasitic c=10f
XWbn vco_n 0 cparasitic c=10f
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD 0 div2_cml
XLd2p d2_p 0 cparasitic c=20f
XLd2n d2_n 0 cparasitic c=20f
Xoutbuf vco_p vco_n d2_p d2_n d2_p d2_n 0 out_en out_half en vbn clk_p clk_n gate_closed VDD 0 outbuf
XLgc gate_closed 0 cparasitic c=5f
XSp clk_p 0 cap_cmim w=5.77u l=5.77u
XSn clk_n 0 cap_cmim w=5.77u l=5.77u
XWp clk_p 0 cparasitic c=20f
XWn clk_n 0 cparasitic c=20f
.ic v(vco_p)={vkick_p} v(vco_n)={vkick_n}

* the divide-by-2 in one of its states and the output buffer running, as in lock
.include div2_state.spice
.include outbuf_on.spice

* Vctrl at the preset (point 1) and 60 mV below and above it (points 0 and 2). Each point
* is its own run and process, set on the command line (ngspice -D point=N), and writes its
* own waveform file.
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
tran 1p 12n 0 $tmax

* Plain trap can stop on a too-small step at a control node (band bit b0, point 2 at fast,
* with the tails behind their filter); such a run is run once more at a 2 ps step.
if vecmax(time) < 11.99e-9
  reset
  tran 1p 12n 0 2p
  echo "note: point $point retried at a 2 ps step"
end
wrdata vcofit{$point}.txt v(vco_p) v(vco_n)
quit
.endc
.end
