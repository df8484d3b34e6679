vmon: trip points below VDD, hysteresis and tap start-up on a slow Vctrl sweep

Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Vddb vddb 0 {vdd}

* bias enabled at 100 ns through a kit buffer, 50 ps edges at its input
Ven enin 0 pulse(0 {vdd} 100n 50p 50p 100u 200u)
Xdrv en enin vdd 0 sg13g2_buf_1
Xbias en vbn vbg vddb 0 bias
Xlbn vbn 0 cparasitic c=7p
Xlbg vbg 0 cparasitic c=3p

* Vctrl through the filter's 5 kohm R3, 0.3 to 0.9 V and back in 20 us each way; the
* trip points are read after 1 us, once the bias and the taps are up
Vsw sw 0 pwl(0 0.3 1u 0.3 21u 0.9 41u 0.3)
Xr3 sw vctrl 0 rppd w=2u l=38.2u
Xc3 vctrl 0 cap_cmim w=15.3u l=15.3u
Xmon vctrl vbn vlo vhi vddm 0 vmon

* logic inputs
Xglo lob vlo vdd 0 sg13g2_inv_1
Xghi hib vhi vdd 0 sg13g2_inv_1

* input capacitance at mid window, 1 MHz, on a second bias that is on at DC
Vcin vci 0 dc 0.6 ac 1
Xbias2 vdd vbn2 vbg2 vdd 0 bias
Xlbn2 vbn2 0 cparasitic c=7p
Xmon2 vci vbn2 vlo2 vhi2 vdd 0 vmon

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vcin)))/(2*pi*1e6)
tran 5n 41u
meas tran lo_up find v(vctrl) when v(vlo)=0.6 fall=1 td=1u
meas tran lo_dn find v(vctrl) when v(vlo)=0.6 rise=1 td=1u
meas tran hi_up find v(vctrl) when v(vhi)=0.6 rise=1 td=1u
meas tran hi_dn find v(vctrl) when v(vhi)=0.6 fall=1 td=1u
meas tran idd_mid avg i(vddm) from=10u to=11u
meas tran vdd_now find v(vdd) at=10u
meas tran ten when v(en)=0.6 rise=1

* last time either tap is outside 1% of its value at 10 us
meas tran thi_end find v(xmon.taphi) at=10u
meas tran tlo_end find v(xmon.taplo) at=10u
let ehi = abs(v(xmon.taphi)/thi_end - 1)
let elo = abs(v(xmon.taplo)/tlo_end - 1)
let eboth = (ehi + elo + abs(ehi - elo))/2
meas tran tset when eboth=0.01 cross=last

let vlo_trip_v = (lo_up + lo_dn)/2
let vhi_trip_v = (hi_up + hi_dn)/2
let vlo_drop_v = vdd_now - vlo_trip_v
let vhi_drop_v = vdd_now - vhi_trip_v
let window_v = vhi_trip_v - vlo_trip_v
let vlo_hyst_mv = (lo_up - lo_dn)*1e3
let vhi_hyst_mv = (hi_up - hi_dn)*1e3
let idd_ua = -idd_mid*1e6
let cin_ff = ac1.cin*1e15
let taps_ns = (tset - ten)*1e9
echo "vlo_trip_v = $&vlo_trip_v"
echo "vhi_trip_v = $&vhi_trip_v"
echo "vlo_drop_v = $&vlo_drop_v"
echo "vhi_drop_v = $&vhi_drop_v"
echo "window_v = $&window_v"
echo "vlo_hyst_mv = $&vlo_hyst_mv"
echo "vhi_hyst_mv = $&vhi_hyst_mv"
echo "idd_ua = $&idd_ua"
echo "cin_ff = $&cin_ff"
echo "taps_ns = $&taps_ns"
.endc
.end
