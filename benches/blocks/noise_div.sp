tilesynth noise: divider's CML to CMOS stage, noise at the threshold over the edge slope
.include header.spice
.include netlist.spice
.include levels.spice
.include noise.params

.param vd=0

VDD vdd 0 {vdd}

* bias block, enabled through a kit buffer, with the estimated rest of the chip
Xen en vdd vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XWBN vbn 0 cparasitic c=5p
XWBG vbg 0 cparasitic c=3p
.include bias_nodeset.spice
.include bias_ic.spice

* Stand-in for the second CML 2/3 cell: 0.5 to 1.2 V a side through its 1.6 kohm
* loads, 750 MHz (6 GHz over 8). Vd offsets the p side for the noise pass.
Vsp spp 0 DC {vdd - 0.35} PULSE({vdd - 0.7} {vdd} 0.3n 60p 60p {0.5/750e6 - 60p} {1/750e6})
Vsn snn 0 DC {vdd - 0.35} PULSE({vdd} {vdd - 0.7} 0.3n 60p 60p {0.5/750e6 - 60p} {1/750e6})
Vd spx spp DC {vd} AC 1
XRP spx inp 0 rppd w=1u l=5.9u
XRN snn inn 0 rppd w=1u l=5.9u
XWIP inp 0 cparasitic c=10f
XWIN inn 0 cparasitic c=10f

Xcv inp inn vbn div8c vdd 0 cml2cmos

* its next stage, the CMOS 2/3 cell set to divide by 3 as in the chain's last cell
Xdivc div8c vdd vdd div_clk modp modn vdd 0 div23_cmos
XLIN div_clk 0 cparasitic c=10f
XLWR div_clk 0 cparasitic c=20f

* The 2/3 cell starts from one of its states. At the threshold its latches see a
* mid-rail clock, and without a start the operating point of the noise pass ran the
* bias block's pnp to NaN at slow process, -40 C and 1.14 V. The op, sweep and noise
* passes take node sets; the slope's transient, whose clock is low at t = 0, takes .ic.
.nodeset v(modp)={vdd} v(modn)=0 v(div_clk)=0 v(xdivc.fo)=0 v(xdivc.sw)={vdd}
.nodeset v(xdivc.q1)=0 v(xdivc.d1)=0 v(xdivc.d3)=0 v(xdivc.d4)={vdd}
.ic v(xdivc.xp1.qint)=0 v(xdivc.xp1.qint_b)={vdd} v(xdivc.xp2.qint)=0 v(xdivc.xp2.qint_b)={vdd}
.ic v(xdivc.xe1.qint)=0 v(xdivc.xe1.qint_b)={vdd} v(xdivc.xe2.qint)={vdd} v(xdivc.xe2.qint_b)=0

.options method=trap
.control
set num_threads=1
set fails = 0
op
let vh = v(vdd)/2
set vh = "$&vh"

* differential input that puts the converter's output at VDD/2, in four ever
* finer sweeps
set lo = "-0.3"
set hi = "0.3"
set step = "0.02"
set trip = none
foreach pass 1 2 3 4
  dc vd $lo $hi $step
  let vt = -9
  meas dc vt when v(div8c)=$vh
  if vt < -1
    let nf = $fails + 1
    set fails = "$&nf"
    let vt = ($lo + $hi)/2
  end
  let nlo = vt - 2*$step
  let nhi = vt + 2*$step
  let nstep = $step/20
  set trip = "$&vt"
  set lo = "$&nlo"
  set hi = "$&nhi"
  set step = "$&nstep"
end
* The sweeps' plots go first: a noise pass after them leaves no spectrum.
destroy all
alterparam vd = $trip
reset
op
let vnode = v(div8c)
echo div_trip_v = $trip
echo div_node_v = $&vnode

* output noise at the threshold, and its DC gain from the source
noise v(div8c) vd dec 10 1e4 1e11
let freq = noise1.frequency
let sout = real(noise1.onoise_spectrum)^2
let sin = real(noise1.inoise_spectrum)^2
let gain0 = sqrt(sout[0]/sin[0])
echo div_gain0 = $&gain0

* noise bandwidth of the chain, the integral of |A(f)/A(0)|^2 over the sweep
let ratio = sout/sin/(gain0*gain0)
let bandwidth = 0
let k = 0
while k < length(freq) - 1
  let m = k + 1
  let bandwidth = bandwidth + 0.5*(ratio[k] + ratio[m])*(real(freq[m]) - real(freq[k]))
  let k = k + 1
end
echo div_noise_bandwidth_hz = $&bandwidth
let k = 0
while k < 31
  if k - 10*floor(k/10) = 0 or k = 5 or k = 15 or k = 25
    let f = real(freq[k])
    let s = sin[k]
    echo div_in_psd{$&k}_hz = $&f
    echo div_in_psd{$&k}_v2_hz = $&s
  end
  let k = k + 1
end

* differential input slope over +-0.1 V around the crossing that raises the output
alterparam vd = 0
reset
tran 2p 1.6n 0 2p
let vdiff = v(inp) - v(inn)
let t1 = -1
let t2 = -1
meas tran t1 when vdiff=-0.1 rise=1
meas tran t2 when vdiff=0.1 rise=1
if t1 < 0 or t2 <= t1
  let nf = $fails + 1
  set fails = "$&nf"
  let t2 = t1 + 1
end
let slope = 0.2/(t2 - t1)
echo div_in_slope_v_s = $&slope
echo div_failures = $fails
.endc

.end
