tilesynth noise: reference buffer and detector input, noise at the threshold over the edge slope
.include header.spice
.include netlist.spice
.include levels.spice
.include noise.params

.param vin=0.6

VDD vdd 0 {vdd}

* Reference through 50 ohm with 100 ps edges. The DC value is the operating point of
* the noise pass, the pulse drives the transient.
Vref src 0 DC {vin} AC 1 PULSE(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
Rref src ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf

* detector with the divider input low, cleared, guard off
Vdiv divs 0 0
Rdiv divs div 50
Vclr clrs 0 {vdd}
Rclr clrs clr 1k
Rguard guard 0 1k
Xpfd ref div clr guard up upb dn dnb lock_hit vdd 0 pfd

* logic clock root on ref, pump switch gates on the outputs, logic input on lock_hit
XLref ref 0 cparasitic c=5f
XLup up 0 cparasitic c=15f
XLupb upb 0 cparasitic c=15f
XLdn dn 0 cparasitic c=15f
XLdnb dnb 0 cparasitic c=15f
XLhit lock_hit 0 cparasitic c=3f

.options method=trap
.control
set num_threads=1
set fails = 0
op
let vh = v(vdd)/2
let vfull = v(vdd)
set vh = "$&vh"
set vfull = "$&vfull"

* input level that puts the detector's clock node (after its input buffer) at VDD/2,
* in four ever finer sweeps; the chain's gain is in the thousands
set lo = "0"
set hi = "$vfull"
set step = "0.02"
set trip = none
foreach pass 1 2 3 4
  dc vref $lo $hi $step
  let vt = -9
  meas dc vt when v(xpfd.ref_i)=$vh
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
alterparam vin = $trip
reset
op
let vnode = v(xpfd.ref_i)
echo ref_trip_v = $trip
echo ref_node_v = $&vnode

* output noise at the threshold, and its DC gain from the source
noise v(xpfd.ref_i) vref dec 10 1e4 1e11
let freq = noise1.frequency
let sout = real(noise1.onoise_spectrum)^2
let sin = real(noise1.inoise_spectrum)^2
let gain0 = sqrt(sout[0]/sin[0])
echo ref_gain0 = $&gain0

* noise bandwidth of the chain, the integral of |A(f)/A(0)|^2 over the sweep
let ratio = sout/sin/(gain0*gain0)
let bandwidth = 0
let k = 0
while k < length(freq) - 1
  let m = k + 1
  let bandwidth = bandwidth + 0.5*(ratio[k] + ratio[m])*(real(freq[m]) - real(freq[k]))
  let k = k + 1
end
echo ref_noise_bandwidth_hz = $&bandwidth
let k = 0
while k < 31
  if k - 10*floor(k/10) = 0 or k = 5 or k = 15 or k = 25
    let f = real(freq[k])
    let s = sin[k]
    echo ref_in_psd{$&k}_hz = $&f
    echo ref_in_psd{$&k}_v2_hz = $&s
  end
  let k = k + 1
end

* input slope at the threshold of a rising edge, from 40 to 60% of VDD
tran 2p 1.6n 0 2p
let vlo = 0.4*v(vdd)[0]
let vhi = 0.6*v(vdd)[0]
let t40 = -1
let t60 = -1
meas tran t40 when v(ref_in)=$&vlo rise=1
meas tran t60 when v(ref_in)=$&vhi rise=1
if t40 < 0 or t60 <= t40
  let nf = $fails + 1
  set fails = "$&nf"
  let t60 = t40 + 1
end
let slope = (vhi - vlo)/(t60 - t40)
let o40 = -1
let o60 = -1
meas tran o40 when v(xpfd.ref_i)=$&vlo rise=1
meas tran o60 when v(xpfd.ref_i)=$&vhi rise=1
if o40 < 0 or o60 <= o40
  let nf = $fails + 1
  set fails = "$&nf"
  let o60 = o40 + 1
end
let slope_out = (vhi - vlo)/(o60 - o40)
echo ref_in_slope_v_s = $&slope
echo ref_out_slope_v_s = $&slope_out
echo ref_failures = $fails
.endc

.end
