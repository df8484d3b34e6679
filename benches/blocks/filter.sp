blocks: filter impedance with the pump and Vctrl loads, park divider and leakage
.include header.spice
.include netlist.spice
.include levels.spice

Vdd vdd 0 {vdd}

* Filter alone, pump node driven at VDD/2, park open. The pump's output and the
* Vctrl loads are measured apart and added to C2 and C3: both have a conductance
* that turns negative above a few MHz (replica buffer, comparator input), which
* upsets a fit of the whole node by 20% in R3.
Vf cpf 0 dc {vdd/2} ac 1
Xlpf cpf vcf lo vdd 0 lpf
Rlo 0 lo 100

* pump in hiz at mid trim, drives low as after a detector clear
Xbias1 vdd vbn1 vbg1 vdd 0 bias
Rlo1 0 lo1 100
Rhi1 vdd hi1 100
Vp cpo 0 dc {vdd/2} ac 1
Xcp lo1 hi1 lo1 hi1 hi1 lo1 lo1 lo1 hi1 vbn1 cpo vdd 0 cp

* monitor and varactors on a Vctrl held at VDD/2, band 8
Xbias2 vdd vbn2 vbg2 vdd 0 bias
Rlo2 0 lo2 100
Rhi2 vdd hi2 100
Vl vload 0 dc {vdd/2} ac 1
Xvmon vload vbn2 vlo vhi vdd 0 vmon
XLvlo vlo 0 cparasitic c=5f
XLvhi vhi 0 cparasitic c=5f
Xvco vload lo2 lo2 lo2 hi2 vbg2 lo2 vco_p vco_n vdd 0 vco

* park closed, pump node forced, for the divider's Thevenin equivalent
Vpk cpk 0 {vdd/2}
Xlpfk cpk vck hi3 vdd 0 lpf
Rhi3 vdd hi3 100

.control
set num_threads=1

* DC: leakage into the filter at VDD/2 (current into the filter is positive)
op
let lpf_leak = i(vf)*1e9
let cp_leak = i(vp)*1e9
set lpf_leak = "$&lpf_leak"
set cp_leak = "$&cp_leak"

* park divider from two pump-node levels, through R1
let vmid = v(vdd)/2
let vlow = vmid - 0.1
let vhigh = vmid + 0.1
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter vpk dc = $vlow
op
let i_low = -i(vpk)
set i_low = "$&i_low"
alter vpk dc = $vhigh
op
let i_high = -i(vpk)
set i_high = "$&i_high"
let r_total = 0.2/($i_high - $i_low)
let v_open = $vlow - $i_low*r_total
set r_total = "$&r_total"
set v_open = "$&v_open"

* pump output and Vctrl loads at 3 MHz, near the loop's bandwidth
ac lin 1 3meg 3meg
let c_pump = -imag(i(vp))/(2*pi*3e6)
let c_load = -imag(i(vl))/(2*pi*3e6)
set c_pump = "$&c_pump"
set c_load = "$&c_load"

* W(f) = Y/(jw) = C2 + C1 g1 + C3 g3, with g = 1/(1 + jw tau) from the node ratios
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let y = -i(vf)/v(cpf)
let tau1 = imag(v(cpf)/v(xlpf.nc1) - 1)/w
let tau3 = imag(v(cpf)/v(vcf) - 1)/w
let wa = y/(w*j(1))
let g1 = 1/(1 + j(1)*w*tau1)
let g3 = 1/(1 + j(1)*w*tau3)
let a11 = imag(g1)
let a12 = imag(g3)
let b1 = imag(wa)
set tau1 = "$&tau1"
set tau3 = "$&tau3"
set a11 = "$&a11"
set a12 = "$&a12"
set b1 = "$&b1"

ac lin 1 60meg 60meg
let w = 2*pi*60e6
let y = -i(vf)/v(cpf)
let wb = y/(w*j(1))
let h1 = 1/(1 + j(1)*w*$tau1)
let h3 = 1/(1 + j(1)*w*$tau3)
let a11 = $a11
let a12 = $a12
let b1 = $b1
let a21 = imag(h1)
let a22 = imag(h3)
let b2 = imag(wb)
let det = a11*a22 - a12*a21
let c1 = (b1*a22 - a12*b2)/det
let c3 = (a11*b2 - a21*b1)/det
let c2 = real(wb) - c1*real(h1) - c3*real(h3)
let r1 = $tau1/c1
let r3 = $tau3/c3

let lpf_r1_ohm = r1
let lpf_r3_ohm = r3
let lpf_c1_f = c1
let lpf_c2_f = c2 + $c_pump
let lpf_c3_f = c3 + $c_load
let c2_own_f = c2
let c3_own_f = c3
let cp_out_f = $c_pump
let vctrl_load_f = $c_load
let lpf_park_ohm = $r_total - r1
let lpf_park_v = $v_open
let lpf_leak_na = $lpf_leak
let cp_leak_na = $cp_leak
echo "lpf_r1_ohm = $&lpf_r1_ohm"
echo "lpf_r3_ohm = $&lpf_r3_ohm"
echo "lpf_c1_f = $&lpf_c1_f"
echo "lpf_c2_f = $&lpf_c2_f"
echo "lpf_c3_f = $&lpf_c3_f"
echo "c2_own_f = $&c2_own_f"
echo "c3_own_f = $&c3_own_f"
echo "cp_out_f = $&cp_out_f"
echo "vctrl_load_f = $&vctrl_load_f"
echo "lpf_park_ohm = $&lpf_park_ohm"
echo "lpf_park_v = $&lpf_park_v"
echo "lpf_leak_na = $&lpf_leak_na"
echo "cp_leak_na = $&cp_leak_na"
.endc
.end
