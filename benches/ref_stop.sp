* ref_stop bench: pump tri-state after the reference stops in lock

.param t_per=5n t_ref=2n t_div=2n n_ref=10000
.options method=trap
.ic v(out)=0.6 v(c1_bottom)=0.6

Vdd vdd 0 {vdd}

* reference and divider clocks, 50 ohm sources with 100 ps edges
Vref ref_src 0 PULSE(0 {vdd} {t_ref} 100p 100p {t_per/2-100p} {t_per} {n_ref})
Rref ref_src ref_in 50
Vdiv div_src 0 PULSE(0 {vdd} {t_div} 100p 100p {t_per/2-100p} {t_per})
Rdiv div_src div 50

* controls: clear for 1.5 ns, guard high as in lock, pump enabled at trim 8
Vclr clr_src 0 PWL(0 {vdd} 1.5n {vdd} 1.6n 0)
Rclr clr_src clr 1k
Vguard guard 0 {vdd}
Vhiz hiz 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

* pump bias: 20 uA into the reference device
Ibias vdd vbn 20u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref div clr guard up upb dn dnb lock_hit vdd 0 pfd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn out_cp vdd 0 cp

* Ideal parts stand in for the loop filter as the pump node sees it. The 0 V
* source senses the pump current.
Vsense out_cp out 0
C2 out 0 2.4p
R1 out c1_bottom 6k
C1 c1_bottom 0 72p

* loads: logic clock root on ref, logic input on lock_hit
XLref ref 0 cparasitic c=5f
XLhit lock_hit 0 cparasitic c=3f

.control
set num_threads=1

* align the divider with ref at the detector pins
tran 2p 10n 0 10p
let vh = v(vdd)[0]/2
set vh = "$&vh"
meas tran a_ref when v(ref)=$vh rise=1
meas tran a_div when v(div)=$vh rise=1
let t_aligned = 2n + a_ref - a_div
set t_aligned = "$&t_aligned"

* locked for ten cycles, then the reference stops
alterparam t_div = $t_aligned
alterparam n_ref = 10
reset
tran 2p 65n 0 10p
let i_cp = i(vsense)
meas tran t_last when v(ref)=$vh rise=10
let t_miss = t_last + 5n
let t_from = t_miss - 0.5n
* full current from the plateau of the long DN pulse, after its turn-on spike
meas tran i_peak min i_cp from=$&t_from to=60n
let i_half = 0.5 * i_peak
meas tran t_on when i_cp=$&i_half fall=1 td=$&t_from
let t_p1 = t_on + 0.1n
let t_p2 = t_on + 0.3n
meas tran i_full avg i_cp from=$&t_p1 to=$&t_p2
let i_limit = 0.1 * i_full
meas tran t_off when i_cp=$&i_limit rise=1 td=$&t_on
meas tran v_miss find v(out) at=$&t_miss
meas tran v_off find v(out) at=$&t_off
let tristate_ns = 1e9 * (t_off - t_miss)
let dv_mv = 1e3 * abs(v_off - v_miss)
let i_full_ua = -1e6 * i_full
set tristate_ns = "$&tristate_ns"
set dv_mv = "$&dv_mv"
set i_full_ua = "$&i_full_ua"

echo "tristate_ns = $tristate_ns"
echo "dv_mv = $dv_mv"
echo "i_full_ua = $i_full_ua"
.endc

.end
