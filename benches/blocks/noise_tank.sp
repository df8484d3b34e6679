tilesynth noise: current noise into the held tank nodes at the oscillator's operating point
.include header.spice
.include netlist.spice
.include levels.spice
.include noise.params

.param chold=1e-18

VDD vdd 0 {vdd}

* bias block and holds as in the kick deck
Xen en vdd vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XWBN vbn 0 cparasitic c=5p
.include bias_nodeset.spice

* The hold sits on the tails' gate inside the oscillator, behind the tail filter, so the
* held passes keep the oscillator's own noise and the difference carries the bias block
* and the filter's resistor, both through the filter.
Chold xdut.vtail 0 {chold}
Vctl vctrl 0 DC {vctrl_v} AC 1

* band code of the kick deck through 1 kohm drivers
Vb0 d0 0 {vdd*(band_code - 2*floor(band_code/2))}
Vb1 d1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vb2 d2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vb3 d3 0 {vdd*floor(band_code/8)}
XRB0 d0 b0 0 rppd w=0.5u l=1.9u
XRB1 d1 b1 0 rppd w=0.5u l=1.9u
XRB2 d2 b2 0 rppd w=0.5u l=1.9u
XRB3 d3 b3 0 rppd w=0.5u l=1.9u

* tail filter in, bypass open, as in lock
Xdut vctrl b0 b1 b2 b3 vbg 0 outp outn vdd 0 vco

* loads as in the kick deck
XLDP outp 0 cparasitic c=10f
XLDN outn 0 cparasitic c=10f
Xdiv2 outp outn vbn d2_p d2_n vdd 0 div2_cml
XLD2P d2_p 0 cparasitic c=20f
XLD2N d2_n 0 cparasitic c=20f
* The divide-by-2's latches hold either state on the static tank, so the noise passes'
* operating point starts from one.
.nodeset v(xdiv2.mp)={vdd-0.7} v(xdiv2.mn)={vdd} v(d2_p)={vdd} v(d2_n)={vdd-0.7}
XLBP outp 0 cparasitic c=10f
XLBN outn 0 cparasitic c=10f
XOBP outp 0 cparasitic c=67f
XOBN outn 0 cparasitic c=67f

* Tank nodes held at VDD, their operating point, so every noise current that reaches
* them flows in the holding sources: isp, isn and their sum iss, 1 V per A.
Vhp outp vdd 0
Vhn outn vdd 0
Hp isp 0 Vhp 1
Hn isn 0 Vhn 1
Hs iss isp Vhn 1

* read-back of the oscillator frequency for the harmonic points
Vpar_f0 par_f0 0 {isf_f0/1e9}

.control
set num_threads=1
set fails = 0
let f0 = @vpar_f0[dc]*1e9
let f3 = 3*f0

* Spectra land in noise1, noise3, ... (each pass also leaves a total plot).
* Passes: free tail gate at low frequency for p, n and the sum, then the same with it
* held, then the harmonics of the oscillation, held, for p and n.
alterparam chold = 1e-18
reset
noise v(isp) vctl dec 2 1e4 1e8
noise v(isn) vctl dec 2 1e4 1e8
noise v(iss) vctl dec 2 1e4 1e8
alterparam chold = 1u
reset
noise v(isp) vctl dec 2 1e4 1e8
noise v(isn) vctl dec 2 1e4 1e8
noise v(iss) vctl dec 2 1e4 1e8
noise v(isp) vctl lin 3 $&f0 $&f3
noise v(isn) vctl lin 3 $&f0 $&f3

let freq = noise1.frequency
let free_p = noise1.onoise_spectrum
let free_n = noise3.onoise_spectrum
let free_s = noise5.onoise_spectrum
let held_p = noise7.onoise_spectrum
let held_n = noise9.onoise_spectrum
let held_s = noise11.onoise_spectrum
let harm_f = noise13.frequency
let harm_p = noise13.onoise_spectrum
let harm_n = noise15.onoise_spectrum
if length(free_s) <> 9 or length(held_s) <> 9 or length(harm_n) <> 3
  let nf = $fails + 1
  set fails = "$&nf"
end
let k = 0
while k < length(freq)
  let f = real(freq[k])
  let a = real(free_p[k])^2
  let b = real(free_n[k])^2
  let c = real(free_s[k])^2
  let d = real(held_p[k])^2
  let e2 = real(held_n[k])^2
  let g = real(held_s[k])^2
  echo tank_psd{$&k}_hz = $&f
  echo tank_free_p_psd{$&k}_a2_hz = $&a
  echo tank_free_n_psd{$&k}_a2_hz = $&b
  echo tank_free_sum_psd{$&k}_a2_hz = $&c
  echo tank_held_p_psd{$&k}_a2_hz = $&d
  echo tank_held_n_psd{$&k}_a2_hz = $&e2
  echo tank_held_sum_psd{$&k}_a2_hz = $&g
  let k = k + 1
end
let k = 0
while k < 3
  let m = k + 1
  let f = real(harm_f[k])
  let a = real(harm_p[k])^2
  let b = real(harm_n[k])^2
  echo tank_h{$&m}_hz = $&f
  echo tank_h{$&m}_p_a2_hz = $&a
  echo tank_h{$&m}_n_a2_hz = $&b
  let k = k + 1
end
echo tank_failures = $fails
.endc

.end
