tilesynth noise: oscillator impulse sensitivity from differential charge kicks, and its tail pushing
.include header.spice
.include netlist.spice
.include levels.spice
.include noise.params

.param bb0=0 bb1=0 bb2=0 bb3=0 kick_on=0 kick_start=3n kick_period=2.3n push=0

VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}

* bias block, enabled through a kit buffer; vbn carries the estimated rest of the chip
Xen en vdd vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XWBN vbn 0 cparasitic c=5p
* The bias point goes in as node sets, not as .ic: the pushing runs move vbg at the
* operating point, and a held vbg would start them at the unpushed bias and read no push.
.include bias_nodeset.spice

* tail pushing: a small current into vbg moves the tails
Ipush vdd vbg {push}

* control voltage through the filter's R3 and its part of C3 (the rest is in the tank)
Vctl vcs 0 {vctrl_v}
XR3 vcs vctrl 0 rppd w=2u l=38.2u
XC3 vctrl 0 cap_cmim w=11.6u l=11.6u

* band code through 1 kohm drivers
Vb0 d0 0 {bb0*vdd}
Vb1 d1 0 {bb1*vdd}
Vb2 d2 0 {bb2*vdd}
Vb3 d3 0 {bb3*vdd}
XRB0 d0 b0 0 rppd w=0.5u l=1.9u
XRB1 d1 b1 0 rppd w=0.5u l=1.9u
XRB2 d2 b2 0 rppd w=0.5u l=1.9u
XRB3 d3 b3 0 rppd w=0.5u l=1.9u

* the oscillator has its own supply, to read the tail current; tail filter in
Xdut vctrl b0 b1 b2 b3 vbg 0 outp outn vddo 0 vco

* divide-by-2 and output buffer on the tank, as in the oscillator bench
XLDP outp 0 cparasitic c=10f
XLDN outn 0 cparasitic c=10f
Xdiv2 outp outn vbn d2_p d2_n vdd 0 div2_cml
XLD2P d2_p 0 cparasitic c=20f
XLD2N d2_n 0 cparasitic c=20f
.include div2_state.spice
XLBP outp 0 cparasitic c=10f
XLBN outn 0 cparasitic c=10f
XOBP outp 0 cparasitic c=67f
XOBN outn 0 cparasitic c=67f

* Differential charge kicks, 2 ps triangles into outp and out of outn, alternately
* kick_q and twice kick_q, each a fraction of a cycle later than the one before.
* A zero pulse width would default to the stop time, hence 1 fs.
Ikap 0 outp PULSE(0 {kick_on*kick_q/1p} {kick_start} 1p 1p 1f {2*kick_period})
Ikan outn 0 PULSE(0 {kick_on*kick_q/1p} {kick_start} 1p 1p 1f {2*kick_period})
Ikbp 0 outp PULSE(0 {kick_on*2*kick_q/1p} {kick_start+kick_period} 1p 1p 1f {2*kick_period})
Ikbn outn 0 PULSE(0 {kick_on*2*kick_q/1p} {kick_start+kick_period} 1p 1p 1f {2*kick_period})

* read-back of the run's parameters for the control section
Vpar_ft par_ft 0 {f_target/1e9}
Vpar_kq par_kq 0 {kick_q*1e15}
Vpar_kn par_kn 0 {kick_count}
Vpar_kc par_kc 0 {kick_cycles}
Vpar_ks par_ks 0 {kick_steps}
Vpar_bc par_bc 0 {band_code}
Vpar_pu par_pu 0 {push_a*1e6}

.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1}
.options method=trap

.control
set num_threads=1
set fails = 0
let f_target = @vpar_ft[dc]*1e9
let kick_q = @vpar_kq[dc]*1e-15
let kick_count = @vpar_kn[dc]
let kick_cycles = @vpar_kc[dc]
let kick_steps = @vpar_ks[dc]
let kick_start = 3e-9
let band_code = @vpar_bc[dc]
let push_a = @vpar_pu[dc]*1e-6

* Successive approximation from the MSB: keep a bit while the band still reaches
* f_target. A band_code of 0 to 15 from the script skips the search.
let code = 0
let fcode = vector(17)
let bit = 8
if band_code >= 0
  let bit = 0
end
while bit >= 1
  let trial = code + bit
  let b0v = trial - 2*floor(trial/2)
  let b1v = floor(trial/2) - 2*floor(trial/4)
  let b2v = floor(trial/4) - 2*floor(trial/8)
  let b3v = floor(trial/8)
  alterparam bb0 = $&b0v
  alterparam bb1 = $&b1v
  alterparam bb2 = $&b2v
  alterparam bb3 = $&b3v
  reset
  tran 3p 2.6n 0 3p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 td=1.2n
  meas tran t2 when v(outp)=v(outn) rise=6 td=1.2n
  if t1 < 0 or t2 < 0
    let nf = $fails + 1
    set fails = "$&nf"
    let t1 = 0
    let t2 = 1
  end
  let ft = 5/(t2 - t1)
  set ftval = "$&ft"
  destroy
  let fcode[trial] = $ftval
  if fcode[trial] >= f_target
    let code = trial
  end
  let bit = bit/2
end

* The last band that reaches the target, or the next one if that is nearer. A band
* not run yet (the neighbour, or the script's band) is run once here.
let other = -1
if band_code >= 0
  let code = band_code
  let other = code
else
  if fcode[code] = 0
    let other = code
  end
  if code < 15
    let next = code + 1
    if fcode[next] = 0
      let other = next
    end
  end
end
if other >= 0
  let b0v = other - 2*floor(other/2)
  let b1v = floor(other/2) - 2*floor(other/4)
  let b2v = floor(other/4) - 2*floor(other/8)
  let b3v = floor(other/8)
  alterparam bb0 = $&b0v
  alterparam bb1 = $&b1v
  alterparam bb2 = $&b2v
  alterparam bb3 = $&b3v
  reset
  tran 3p 2.6n 0 3p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 td=1.2n
  meas tran t2 when v(outp)=v(outn) rise=6 td=1.2n
  if t1 < 0 or t2 < 0
    let nf = $fails + 1
    set fails = "$&nf"
    let t1 = 0
    let t2 = 1
  end
  let ft = 5/(t2 - t1)
  set ftval = "$&ft"
  destroy
  let fcode[other] = $ftval
end
let band = code
if band_code < 0 and code < 15
  let next = code + 1
  if abs(fcode[next] - f_target) < abs(fcode[code] - f_target)
    let band = next
  end
end
let fband = fcode[band]
echo isf_band = $&band
echo isf_band_hz = $&fband

let b0v = band - 2*floor(band/2)
let b1v = floor(band/2) - 2*floor(band/4)
let b2v = floor(band/4) - 2*floor(band/8)
let b3v = floor(band/8)
alterparam bb0 = $&b0v
alterparam bb1 = $&b1v
alterparam bb2 = $&b2v
alterparam bb3 = $&b3v

* pushing: frequency and tail current with push_a out of and into vbg
let fpush = vector(2)
let ipush = vector(2)
foreach side 0 1
  let pv = (2*$side - 1)*push_a
  alterparam push = $&pv
  reset
  tran 3p 3.2n 0 3p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=v(outn) rise=1 td=1.8n
  meas tran t2 when v(outp)=v(outn) rise=7 td=1.8n
  if t1 < 0 or t2 < 0
    let nf = $fails + 1
    set fails = "$&nf"
    let t1 = 0
    let t2 = 1
  end
  let ft = 6/(t2 - t1)
  let iv = 1
  meas tran iv avg i(vddo) from=$&t1 to=$&t2
  if iv > 0
    let nf = $fails + 1
    set fails = "$&nf"
  end
  let ia = -iv
  set ftval = "$&ft"
  set iaval = "$&ia"
  destroy
  let fpush[$side] = $ftval
  let ipush[$side] = $iaval
end
let push_hz_a = (fpush[1] - fpush[0])/(ipush[1] - ipush[0])
let tail_ma = mean(ipush)*1e3
echo isf_push_hz_per_a = $&push_hz_a
echo isf_tail_ma = $&tail_ma

* kicked run in the chosen band
alterparam push = 0
let period = 1/fband
let spacing = (kick_cycles + 1/kick_count)*period
alterparam kick_period = $&spacing
alterparam kick_on = 1
reset
let tstop = kick_start + kick_count*spacing + period
let tstep = period/kick_steps
tran $&tstep $&tstop 0 $&tstep
let t_ref1 = -1
let t_ref2 = -1
meas tran t_ref1 when v(outp)=v(outn) rise=1 td=1.5n
meas tran t_ref2 when v(outp)=v(outn) rise=9 td=1.5n
if t_ref1 < 0 or t_ref2 < 0
  let nf = $fails + 1
  set fails = "$&nf"
  let t_ref1 = 0
  let t_ref2 = 1
end
let fkick = 8/(t_ref2 - t_ref1)
echo isf_f0_hz = $&fkick

* Each kick: four rising crossings before it and four after the amplitude has
* settled, each group with its own period, both extrapolated to the kick.
let k = 0
while k < kick_count
  let tk = kick_start + k*spacing + 1e-12
  let before = tk - 4.6*period
  let after = tk + (kick_cycles - 4.5)*period
  let tb = vector(4)
  let ta = vector(4)
  let n = 0
  while n < 4
    let m = n + 1
    let tx = -1
    meas tran tx when v(outp)=v(outn) rise=$&m td=$&before
    if tx < 0
      let nf = $fails + 1
      set fails = "$&nf"
    end
    let tb[n] = tx
    let tx = -1
    meas tran tx when v(outp)=v(outn) rise=$&m td=$&after
    if tx < 0
      let nf = $fails + 1
      set fails = "$&nf"
    end
    let ta[n] = tx
    let n = n + 1
  end
  let pb = (tb[3] - tb[0])/3
  let pa = (ta[3] - ta[0])/3
  if pb <= 0 or pa <= 0
    let nf = $fails + 1
    set fails = "$&nf"
    let pb = period
    let pa = period
  end
  let cb = mean(tb)
  let ca = mean(ta)
  let cycles = floor((ca - cb)/period + 0.5)
  * the line before the kick reaches the first group after it one crossing at a time
  let shift = (ca - cb) - cycles*(pb + pa)/2
  let dphi = -2*pi*shift/((pb + pa)/2)
  let last = tb[3]
  let steps = 0
  while last + pb < tk and steps < 10
    let last = last + pb
    let steps = steps + 1
  end
  let phase = 2*pi*(tk - last)/pb
  let charge = kick_q
  if k - 2*floor(k/2) = 1
    let charge = 2*kick_q
  end
  echo isf_kick{$&k}_phase_rad = $&phase
  echo isf_kick{$&k}_charge_c = $&charge
  echo isf_kick{$&k}_dphi_rad = $&dphi
  let k = k + 1
end
let swing = -1
meas tran swing pp v(outp) from=2n to=3n
echo isf_swing_v = $&swing
rusage totaltime
echo isf_failures = $fails
.endc

.end
