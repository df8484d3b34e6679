* tilesynth oscillator bench: every band at Vctrl 0.35 and 0.80 V
.param vc=0.35 bb0=0 bb1=0 bb2=0 bb3=0

VDD vdd 0 {vdd}

* bias references, 20 uA into the reference device as in the bias block
Ibg vdd vbg 20u
XBG vbg vbg 0 0 sg13_lv_nmos w=2u l=0.5u
Ibn vdd vbn 20u
XBN vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* control voltage through the filter's R3 (5 kohm)
Vctl vcs 0 {vc}
XR3 vcs vctrl 0 rppd w=0.5u l=9.6u

* band code through 1 kohm drivers
Vb0 d0 0 {bb0*vdd}
Vb1 d1 0 {bb1*vdd}
Vb2 d2 0 {bb2*vdd}
Vb3 d3 0 {bb3*vdd}
XRB0 d0 b0 0 rppd w=0.5u l=1.9u
XRB1 d1 b1 0 rppd w=0.5u l=1.9u
XRB2 d2 b2 0 rppd w=0.5u l=1.9u
XRB3 d3 b3 0 rppd w=0.5u l=1.9u

Xdut vctrl b0 b1 b2 b3 vbg outp outn vdd 0 vco

* divide-by-2 with 10 fF of wire a side, its outputs loaded by an estimated 20 fF
* standing in for the first 2/3 cell
XLDP outp 0 cparasitic c=10f
XLDN outn 0 cparasitic c=10f
Xd2 outp outn vbn d2p d2n vdd 0 div2_cml
XLD2P d2p 0 cparasitic c=20f
XLD2N d2n 0 cparasitic c=20f

* outbuf on, full rate, 10 fF of wire a side, sampler load on its outputs
Ven ven 0 {vdd}
XREN ven en 0 rppd w=0.5u l=1.9u
XRHF half 0 0 rppd w=0.5u l=1.9u
XLBP outp 0 cparasitic c=10f
XLBN outn 0 cparasitic c=10f
Xob outp outn en half vbn obp obn vdd 0 outbuf
XLOP obp 0 cparasitic c=70f
XLON obn 0 cparasitic c=70f

* kick the tank so that the run is short
.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1}

.options method=trap
.control
set num_threads=1
let flo = vector(16)
let fhi = vector(16)
let amp = vector(16)
let failures = 0

* every band at both ends of the pump window
* Frequency is taken over 12 cycles after 2.5 ns, once the amplitude has settled.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kv = $k
  let bit0 = kv - 2*floor(kv/2)
  let bit1 = floor(kv/2) - 2*floor(kv/4)
  let bit2 = floor(kv/4) - 2*floor(kv/8)
  let bit3 = floor(kv/8)
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  alterparam bb3 = $&bit3
  foreach v 0.35 0.8
    alterparam vc = $v
    reset
    tran 3p 5n 0 3p
    let t1 = -1
    let t2 = -1
    let pp = -1
    meas tran t1 when v(outp)=v(outn) rise=1 td=2.5n
    meas tran t2 when v(outp)=v(outn) rise=13 td=2.5n
    meas tran pp pp v(outp) from=4n to=5n
    if t1 < 0 or t2 < 0
      let failures = failures + 1
      let t1 = 0
      let t2 = 1
    end
    let fr = 12/(t2 - t1)/1e9
    set fval = "$&fr"
    set ppval = "$&pp"
    destroy
    if $v < 0.5
      let flo[$k] = $fval
      let amp[$k] = $ppval
    else
      let fhi[$k] = $fval
    end
  end
  let fl = flo[$k]
  let fh = fhi[$k]
  let kk = (fh - fl)/0.45*1000
  let a = amp[$k]
  echo f{$k}_lo_ghz = $&fl
  echo f{$k}_hi_ghz = $&fh
  echo kvco{$k}_mhz_v = $&kk
  echo swing{$k}_v = $&a
end

* local gain around 6 GHz in the bands that reach it
let k6min = 1e6
let k6max = 0
let n6 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fl = flo[$k]
  let fh = fhi[$k]
  if fl <= 6 and fh >= 6
    let kv = $k
    let bit0 = kv - 2*floor(kv/2)
    let bit1 = floor(kv/2) - 2*floor(kv/4)
    let bit2 = floor(kv/4) - 2*floor(kv/8)
    let bit3 = floor(kv/8)
    alterparam bb0 = $&bit0
    alterparam bb1 = $&bit1
    alterparam bb2 = $&bit2
    alterparam bb3 = $&bit3
    let v6 = 0.35 + (6 - fl)/(fh - fl)*0.45
    let va = v6 - 0.05
    let vb = v6 + 0.05
    if va < 0.35
      let va = 0.35
    end
    if vb > 0.8
      let vb = 0.8
    end
    let fa = 0
    let fb = 0
    foreach side 1 2
      if $side = 1
        set vval = "$&va"
      else
        set vval = "$&vb"
      end
      alterparam vc = $vval
      reset
      tran 3p 5n 0 3p
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=1 td=2.5n
      meas tran t2 when v(outp)=v(outn) rise=13 td=2.5n
      if t1 < 0 or t2 < 0
        let failures = failures + 1
        let t1 = 0
        let t2 = 1
      end
      let fr = 12/(t2 - t1)/1e9
      set fval = "$&fr"
      destroy
      if $side = 1
        let fa = $fval
      else
        let fb = $fval
      end
    end
    let k6 = (fb - fa)/(vb - va)*1000
    echo kvco{$k}_6g_mhz_v = $&k6
    echo vctrl{$k}_6g_v = $&v6
    if k6 < k6min
      let k6min = k6
    end
    if k6 > k6max
      let k6max = k6
    end
    let n6 = n6 + 1
  end
end

* coverage and overlap
let flow = vecmin(flo)
let fhigh = vecmax(fhi)
let ovl = 1e6
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kv = $k - 1
  let fl = flo[kv]
  let fh = fhi[$k]
  let ov = (fh - fl)*1000
  if ov < ovl
    let ovl = ov
  end
end
if n6 < 1
  let k6min = 0
  let k6max = 0
end

* a run that found no oscillation fails every row
if failures > 0
  let flow = 99
  let fhigh = 0
  let ovl = -999
end
echo osc_failures = $&failures
echo f_low_ghz = $&flow
echo f_high_ghz = $&fhigh
echo overlap_mhz = $&ovl
echo kvco6_min_mhz_v = $&k6min
echo kvco6_max_mhz_v = $&k6max
.endc

.end
