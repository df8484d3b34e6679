Loop settling with behavioural oscillator and dividers
.include header.spice
.include netlist.spice
.include levels.spice
.include tworun_params.spice
.include divfit_params.spice
.options method=trap

.include stand_ins.spice

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}

* reference, 200 MHz through 50 ohm with 100 ps edges, idle until placed
Vref ref_src 0 pulse(0 {vdd} 1 100p 100p 2.4n 5n)
Rref ref_src ref_in 50

* detector held clear until release
Vclr clr_src 0 pulse({vdd} 0 1 100p 100p 1 2)
Rclr clr_src pfd_clr 100

.include controls.spice

* transistor blocks, wired as in pll_core
Xbias en vbn vbg VDD 0 bias
.include bias_ic.spice
Xrefbuf ref_in ref_clk VDD 0 refbuf
Xpfd ref_clk div_clk pfd_clr guard up upb dn dnb lock_hit VDD 0 pfd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cp VDD 0 cp
Xlpf cp vctrl park VDD 0 lpf
Xvmon vctrl vbn vlo vhi VDD 0 vmon

* behavioural blocks
Xvco vctrl phase 0 tw_vco
Xdiv phase div_clk VDD 0 tw_div30

* gates of the oscillator tails and the divider and buffer tails on the bias rails
XLbg 0 vbg 0 0 sg13_lv_nmos w=2u l=0.5u m=450
XLbn 0 vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=262

* logic inputs and the sampler's buffer
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f
XClo vlo 0 cparasitic c=5f
XChi vhi 0 cparasitic c=5f

* filter preset at the fitted 6 GHz point, so the run settles a phase step alone,
* and the model's phase from zero (it has no DC solution of its own)
.ic v(cp)={fit_vlock} v(vctrl)={fit_vlock} v(xlpf.nc1)={fit_vlock} v(phase)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Stop at tlook, take the divider period from the last two divider edges and place the
* reference so that its first edge after release leads the predicted divider edge by the
* preset error, then resume. The reference and the detector clear only change after
* tlook, so the stopped run is the same circuit as a fresh one would be.
save v(ref_clk) v(div_clk) v(up) v(dn) v(vctrl) i(vdd)
stop when time > $tlook
tran 1p $tstop 0 $tmax
let div_a = -1
let div_b = -1
meas tran div_a when v(div_clk)=$vhalf rise=last
let search_end = div_a - 2.5e-9
set search_end = "$&search_end"
meas tran div_b when v(div_clk)=$vhalf rise=last to=$search_end
let period = div_a - div_b
let steps = floor(($tlook + 6.5e-9 - div_a)/period) + 1
let target = div_a + steps*period
let tref = target - $error - $delay - 5e-9
let trel = tref + 2.5e-9
let tclr = trel + 100e-12
let tend = trel + $cycles*5e-9 + 1e-9
echo place_period_s = $&period
echo place_target_s = $&target
set tref = "$&tref"
set trel = "$&trel"
set tclr = "$&tclr"
set tend = "$&tend"
alter @vref[pulse] = [ 0 $vsupply $tref 100p 100p 2.4n 5n ]
alter @vclr[pulse] = [ $vsupply 0 $trel 100p 100p 1 2 ]
delete all
stop when time > $tend
resume

let ref_rel = -1
let div_rel = -1
meas tran ref_rel when v(ref_clk)=$vhalf rise=1 from=$trel
meas tran div_rel when v(div_clk)=$vhalf rise=1 from=$trel
let preset = (div_rel - ref_rel)*1e12
echo preset_error_ps = $&preset
echo release_s = $trel
let vlast = -1
let tavg = tend - 50e-9
set tavg = "$&tavg"
meas tran vlast avg v(vctrl) from=$tavg to=$tend
echo final_vctrl_v = $&vlast

* edges of div_clk at the end, 10 to 90%, against the divider fit's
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
wrdata $out v(ref_clk) v(div_clk) v(up) v(dn) v(vctrl) i(vdd)
quit
.endc
.end
