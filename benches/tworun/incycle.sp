Ten reference cycles of the loop on transistors, started in lock
.include header.spice
.include netlist.spice
.include levels.spice
.include tworun_params.spice
.options method=trap

* the controls have their own source, so i(vdd) is the core alone
Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}

* reference, 200 MHz through 50 ohm with 100 ps edges. Until it is placed it runs from
* 1 ns with the detector held clear, so that the run takes the reference buffer's delay
* from its own edges; its pulses end before tlook.
Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50

* detector held clear until release
Vclr clr_src 0 pulse({vdd} 0 1 100p 100p 1 2)
Rclr clr_src pfd_clr 100

.include controls.spice

Xcore ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3 park hiz pfd_clr guard
+ out_en out_half clk_p clk_n gate_closed VDD 0 pll_core

* logic inputs and the sampler's buffer
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f
XClo vlo 0 cparasitic c=5f
XChi vhi 0 cparasitic c=5f
XSp clk_p 0 cap_cmim w=5.77u l=5.77u
XSn clk_n 0 cap_cmim w=5.77u l=5.77u
XWp clk_p 0 cparasitic c=20f
XWn clk_n 0 cparasitic c=20f

* filter preset at the Vctrl the settling run converges to
.ic v(xcore.cp)={fit_vlock} v(xcore.vctrl)={fit_vlock} v(xcore.xlpf.nc1)={fit_vlock}
.ic v(xcore.vco_p)={vkick_p} v(xcore.vco_n)={vkick_n}

* Start: the bias block at its own operating point with the tails' filtered gate at vbg
* (bias_ic_core.spice), the divider chain in one of its states and the output buffer
* running (core_state.spice), the detector held clear.
.include bias_ic_core.spice
.include core_state.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Stop at tlook, take the reference buffer's delay from the third early pulse (as the
* divider fit takes it from a rising edge after the first) and the divider period from the last two divider edges, and place
* the reference so that its first edge after release leads the predicted divider edge by
* the preset error, then resume. The placed reference and the detector clear only change
* after tlook, so the stopped run is the same circuit as a fresh one would be.
save v(ref_clk) v(div_clk) v(xcore.vco_p) v(xcore.vco_n) v(xcore.up) v(xcore.dn) v(xcore.vctrl) i(vdd)
stop when time > $tlook
tran 1p $tstop 0 $tmax
let div_a = -1
let div_b = -1
meas tran div_a when v(div_clk)=$vhalf rise=last
let search_end = div_a - 2.5e-9
set search_end = "$&search_end"
meas tran div_b when v(div_clk)=$vhalf rise=last to=$search_end
let period = div_a - div_b
let ref_b = -1
meas tran ref_b when v(ref_clk)=$vhalf rise=3
let ref_delay = ref_b - 11.05e-9
echo ref_delay_s = $&ref_delay
* the reference buffer's allowance, as in the settling run: its delay and 50 ps
let ref_allow = ref_delay + 50e-12
let steps = floor(($tlook + 6.5e-9 - div_a)/period) + 1
let target = div_a + steps*period
let tref = target - $error - ref_allow - 5e-9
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
meas tran vlast avg v(xcore.vctrl) from=$tavg to=$tend
echo final_vctrl_v = $&vlast
wrdata $out v(ref_clk) v(div_clk) v(xcore.vco_p) v(xcore.vco_n) v(xcore.up) v(xcore.dn) v(xcore.vctrl) i(vdd)
quit
.endc
.end
