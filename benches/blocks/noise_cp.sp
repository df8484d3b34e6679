tilesynth noise: pump output current noise at VDD/2, both sources on, with the bias block
.include header.spice
.include netlist.spice
.include levels.spice
.include noise.params

.param chold=1e-18

VDD vdd 0 {vdd}

* bias block, enabled through a kit buffer; vbn and vbg carry the estimated rest of
* the chip (dividers, monitor and output buffer on vbn, oscillator tails on vbg)
Xen en vdd vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XWBN vbn 0 cparasitic c=5p
XWBG vbg 0 cparasitic c=3p
.include bias_nodeset.spice

* The second pass holds vbn with 1 uF, which leaves the pump's own noise alone.
Chold vbn 0 {chold}

* UP and DN both on, through 250 ohm like the detector's outputs
Vup upd 0 {vdd}
Vupb upbd 0 0
Vdn dnd 0 {vdd}
Vdnb dnbd 0 0
Rup upd up 250
Rupb upbd upb 250
Rdn dnd dn 250
Rdnb dnbd dnb 250
Vhz hiz 0 0

* trim of the nominal loop gain
Vt0 t0 0 {vdd*(cp_trim - 2*floor(cp_trim/2))}
Vt1 t1 0 {vdd*(floor(cp_trim/2) - 2*floor(cp_trim/4))}
Vt2 t2 0 {vdd*(floor(cp_trim/4) - 2*floor(cp_trim/8))}
Vt3 t3 0 {vdd*floor(cp_trim/8)}

Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn out vdd 0 cp

* output held at VDD/2; the sensed current is 1 V per A
Vout held 0 DC {vdd/2} AC 1
Vsense out held 0
Hsense isense 0 Vsense 1

.control
set num_threads=1
set fails = 0
op
let net = i(vsense)*1e6
echo cp_net_ua = $&net

* Each pass leaves a spectrum plot and a total plot, so spectra are noise1 and noise3.
alterparam chold = 1e-18
reset
noise v(isense) vout dec 2 1e4 1e8
alterparam chold = 1u
reset
noise v(isense) vout dec 2 1e4 1e8

let free = noise1.onoise_spectrum
let held = noise3.onoise_spectrum
let freq = noise1.frequency
if length(free) <> 9 or length(held) <> 9
  let nf = $fails + 1
  set fails = "$&nf"
end
let k = 0
while k < length(free)
  let f = real(freq[k])
  let sf = real(free[k])^2
  let sh = real(held[k])^2
  echo cp_psd{$&k}_hz = $&f
  echo cp_free_psd{$&k}_a2_hz = $&sf
  echo cp_held_psd{$&k}_a2_hz = $&sh
  let k = k + 1
end
echo cp_failures = $fails
.endc

.end
