vmon: trip points and hysteresis on a slow Vctrl sweep

Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Xbias vdd vbn vbg vdd 0 bias
Xlbn vbn 0 cparasitic c=7p
Xlbg vbg 0 cparasitic c=3p

* Vctrl through the filter's 5 kohm R3, 0.3 to 0.9 V and back in 20 us each way
Vsw sw 0 pwl(0 0.3 1u 0.3 21u 0.9 41u 0.3)
Xr3 sw vctrl 0 rppd w=2u l=38.2u
Xc3 vctrl 0 cap_cmim w=15.3u l=15.3u
Xmon vctrl vbn vlo vhi vddm 0 vmon

* logic inputs
Xglo lob vlo vdd 0 sg13g2_inv_1
Xghi hib vhi vdd 0 sg13g2_inv_1

* input capacitance at mid window, 1 MHz
Vcin vci 0 dc 0.6 ac 1
Xmon2 vci vbn vlo2 vhi2 vdd 0 vmon

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vcin)))/(2*pi*1e6)
tran 5n 41u
meas tran lo_up find v(vctrl) when v(vlo)=0.6 fall=1
meas tran lo_dn find v(vctrl) when v(vlo)=0.6 rise=1
meas tran hi_up find v(vctrl) when v(vhi)=0.6 rise=1
meas tran hi_dn find v(vctrl) when v(vhi)=0.6 fall=1
meas tran idd_mid avg i(vddm) from=10u to=11u
meas tran vdd_now find v(vdd) at=10u
let vlo_trip_v = (lo_up + lo_dn)/2
let vhi_trip_v = (hi_up + hi_dn)/2
let vlo_hyst_mv = (lo_up - lo_dn)*1e3
let vhi_hyst_mv = (hi_up - hi_dn)*1e3
let vlo_trip_frac = vlo_trip_v/vdd_now
let vhi_trip_frac = vhi_trip_v/vdd_now
let idd_ua = -idd_mid*1e6
let cin_ff = ac1.cin*1e15
echo "vlo_trip_v = $&vlo_trip_v"
echo "vhi_trip_v = $&vhi_trip_v"
echo "vlo_trip_frac = $&vlo_trip_frac"
echo "vhi_trip_frac = $&vhi_trip_frac"
echo "vlo_hyst_mv = $&vlo_hyst_mv"
echo "vhi_hyst_mv = $&vhi_hyst_mv"
echo "idd_ua = $&idd_ua"
echo "cin_ff = $&cin_ff"
.endc
.end
