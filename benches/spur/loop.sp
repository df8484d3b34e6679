Reference spur: detector, pump and filter on transistors, closed through the oscillator's gain
.include header.spice
.include netlist.spice
.include spur_params.spice
.include stand_in.spice
.options method=trap

Vdd VDD 0 {vdd}

* control pins through 100 ohm: bias on, park and guard off, pump as set (hiz), trim bits
Ven en_src 0 {vdd}
Ren en_src en 100
Rpark 0 park 100
Rguard 0 guard 100
Vhiz hiz_src 0 {vdd*hiz}
Rhiz hiz_src hiz 100
Vt0 t0_src 0 {vdd*trim0}
Rt0 t0_src t0 100
Vt1 t1_src 0 {vdd*trim1}
Rt1 t1_src t1 100
Vt2 t2_src 0 {vdd*trim2}
Rt2 t2_src t2 100
Vt3 t3_src 0 {vdd*trim3}
Rt3 t3_src t3 100

* reference, 200 MHz through 50 ohm with 100 ps edges, moved into place at tlook
Vref ref_src 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50

* detector held clear until release
Vclr clr_src 0 pulse({vdd} 0 1 100p 100p 1 2)
Rclr clr_src pfd_clr 100

* transistor blocks, wired as in pll_core
Xbias en vbn vbg VDD 0 bias
.include bias_ic.spice
Xrefbuf ref_in ref_clk VDD 0 refbuf
Xpfd ref_clk div_clk pfd_clr guard up upb dn dnb lock_hit VDD 0 pfd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cp VDD 0 cp
Xlpf cp vctrl park VDD 0 lpf
Xvmon vctrl vbn vlo vhi VDD 0 vmon

* Oscillator and divider stand-ins. The oscillator senses R1 through C1's node, starts in
* its fast type-I mode and is switched to the measured gain after the loop has found its
* static phase offset.
Vmode mode 0 pulse(1 1 1 100p 100p 1 2)
Vcenter center 0 pulse({spur_vlock} {spur_vlock} 1 100p 100p 1 2)
Xvco vctrl cp xlpf.nc1 mode center cycles 0 spur_vco
Xdiv cycles div_clk VDD 0 spur_div

* gates of the oscillator's tails and of the divider and buffer tails on the bias rails
XLbg 0 vbg 0 0 sg13_lv_nmos w=2u l=0.5u m=450
XLbn 0 vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=262

* logic inputs
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f
XClo vlo 0 cparasitic c=5f
XChi vhi 0 cparasitic c=5f

* filter at the lock point, oscillator phase from zero
.ic v(cp)={spur_vlock} v(vctrl)={spur_vlock} v(xlpf.nc1)={spur_vlock} v(cycles)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* At tlook the reference's first edge has given the buffer's delay and the divider has
* given an edge. The reference is moved so that its next edge meets the next divider edge,
* and the detector is released half a period before that.
save v(ref_in) v(ref_clk) v(div_clk) v(up) v(dn) v(cp) v(vctrl) v(xlpf.nc1) v(cycles)
stop when time > $tlook
tran 1p $tstop 0 $tmax
let ref_in_edge = -1
let ref_edge = -1
let div_edge = -1
meas tran ref_in_edge when v(ref_in)=$vhalf rise=1
meas tran ref_edge when v(ref_clk)=$vhalf rise=1
meas tran div_edge when v(div_clk)=$vhalf rise=last
if ref_in_edge < 0 or ref_edge < 0 or div_edge < 0
  echo error: no early reference or divider edge before tlook
  quit
end
let ref_delay = ref_edge - ref_in_edge
let ref_start = div_edge + 5e-9 - ref_delay - 50e-12
if ref_start < $tlook + 2.6e-9
  let ref_start = ref_start + 5e-9
end
let release = ref_start - 2.5e-9
echo ref_delay_s = $&ref_delay
echo release_s = $&release
set ref_start = "$&ref_start"
set release = "$&release"
alter @vref[pulse] = [ 0 $vsupply $ref_start 100p 100p 2.4n 5n ]
alter @vclr[pulse] = [ $vsupply 0 $release 100p 100p 1 2 ]

* At the switch the oscillator's center is set to C1's mean over the last cycle, so the
* loop goes on in lock where the type-I mode left it.
let switch = release + $lock_cycles*5e-9
let cycle_start = switch - 5e-9
let mode_end = switch + 50e-12
set switch = "$&switch"
set cycle_start = "$&cycle_start"
set mode_end = "$&mode_end"
echo switch_s = $switch
delete all
stop when time > $switch
resume
let c1_mean = -1
meas tran c1_mean avg v(xlpf.nc1) from=$cycle_start to=$switch
if c1_mean < 0
  echo error: no mean of C1 before the switch
end
echo center_v = $&c1_mean
set c1_mean = "$&c1_mean"
alter @vcenter[pulse] = [ $c1_mean $c1_mean 1 100p 100p 1 2 ]
alter @vmode[pulse] = [ 1 0 $mode_end 100p 100p 1 2 ]
delete all
resume

let lead = -1
let lag = -1
meas tran lead when v(ref_clk)=$vhalf rise=1 from=$release
meas tran lag when v(div_clk)=$vhalf rise=1 from=$release
let first_error = (lag - lead)*1e12
echo first_error_ps = $&first_error
wrdata $out v(vctrl) v(cp) v(xlpf.nc1) v(ref_clk) v(div_clk) v(up) v(dn) v(cycles)
quit
.endc
.end
