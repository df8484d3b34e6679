lpf: filter impedance, park settling and open leakage

Vdd vdd 0 {vdd}

* impedance: AC current into cp, 0.15 pF at vctrl for varactor, monitor and wire
Iac 0 cpa dc 0 ac 1
Xa cpa vca parka vdd 0 lpf
Xla vca 0 cparasitic c=0.15p
Vpa parka 0 0

* park from either rail, driven by a kit buffer
Vpk pkin 0 pulse(0 {vdd} 20n 50p 50p 1u 2u)
Xdrv park pkin vdd 0 sg13g2_buf_1
Vddp vddp 0 {vdd}
Xlo cplo vclo park vddp 0 lpf
Xllo vclo 0 cparasitic c=0.15p
Xhi cphi vchi park vdd 0 lpf
Xlhi vchi 0 cparasitic c=0.15p
.ic v(xlo.nc1)=0 v(cplo)=0 v(vclo)=0 v(xhi.nc1)={vdd} v(cphi)={vdd} v(vchi)={vdd}

* open-state leakage at the ends of the pump window
Xk1 cpk1 vck1 0 vdd 0 lpf
Vk1 vck1 0 0.35
Xk2 cpk2 vck2 0 vdd 0 lpf
Vk2 vck2 0 0.8

.control
set num_threads=1
op
let leak_lo = abs(i(vk1))*1e9
let leak_hi = abs(i(vk2))*1e9
let leak_na = (leak_lo + leak_hi + abs(leak_lo - leak_hi))/2

* W(f) = Y/(jw) = C2 + C1 g1 + C3 g3, with g = 1/(1 + jw tau) from the node ratios.
* Only 1 MHz and above are used, where the open park switch leakage on C1 is negligible.
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let tau1 = imag(v(cpa)/v(xa.nc1) - 1)/w
let tau3 = imag(v(cpa)/v(vca) - 1)/w
let wa = (1/v(cpa))/(w*j(1))
let g1 = 1/(1 + j(1)*w*tau1)
let g3 = 1/(1 + j(1)*w*tau3)

ac lin 1 60meg 60meg
let w = 2*pi*60e6
let wb = (1/v(cpa))/(w*j(1))
let h1 = 1/(1 + j(1)*w*ac1.tau1)
let h3 = 1/(1 + j(1)*w*ac1.tau3)
let a11 = imag(ac1.g1)
let a12 = imag(ac1.g3)
let b1 = imag(ac1.wa)
let a21 = imag(h1)
let a22 = imag(h3)
let b2 = imag(wb)
let det = a11*a22 - a12*a21
let c1 = (b1*a22 - a12*b2)/det
let c3 = (a11*b2 - a21*b1)/det
let c2 = real(wb) - c1*real(h1) - c3*real(h3)
let r1 = ac1.tau1/c1
let r3 = ac1.tau3/c3

ac dec 50 1k 1g
meas ac zt3 find vm(vca) at=3e6

tran 0.5n 400n
meas tran tpark when v(park)=0.6 rise=1
let elo = abs(v(xlo.nc1)/(0.5*v(vdd)) - 1)
let ehi = abs(v(xhi.nc1)/(0.5*v(vdd)) - 1)
let eboth = (elo + ehi + abs(elo - ehi))/2
meas tran tset when eboth=0.01 cross=last
meas tran vlo_end find v(xlo.nc1) at=400n
meas tran vhi_end find v(xhi.nc1) at=400n
meas tran ipark avg i(vddp) from=300n to=400n

let r1_kohm = ac2.r1*1e-3
let r3_kohm = ac2.r3*1e-3
let c1_pf = ac2.c1*1e12
let c2_pf = ac2.c2*1e12
let c3_pf = ac2.c3*1e12
let fz_mhz = 1e-6/(2*pi*ac1.tau1)
let fp3_mhz = 1e-6/(2*pi*ac1.tau3)
let zt_3mhz_kohm = ac3.zt3*1e-3
let park_ns = (tset - tpark)*1e9
let err_lo = abs(vlo_end - 0.5*v(vdd)[0])
let err_hi = abs(vhi_end - 0.5*v(vdd)[0])
let park_err_mv = (err_lo + err_hi + abs(err_lo - err_hi))*500
let ipark_ma = -ipark*1e3
let leak_na = op1.leak_na
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "fz_mhz = $&fz_mhz"
echo "fp3_mhz = $&fp3_mhz"
echo "zt_3mhz_kohm = $&zt_3mhz_kohm"
echo "park_ns = $&park_ns"
echo "park_err_mv = $&park_err_mv"
echo "ipark_ma = $&ipark_ma"
echo "leak_na = $&leak_na"
.endc
.end
