Behavioural PLL, 200 MHz reference, N = 30

* supply and reference
Vdd vdd 0 1.2
Vref ref 0 pulse(0 1.2 1n 100p 100p 2.4n 5n)

* phase detector on XSPICE flip-flops, 150 ps reset delay
Aref_in [ref div] [ref_d div_d] adc_in
.model adc_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Aup one ref_d zero rst up_d upb_d dff
Adn one div_d zero rst dn_d dnb_d dff
Arst [up_d dn_d] rst and_rst
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model and_rst d_and(rise_delay=150p fall_delay=20p)
Aone one one_src
.model one_src d_pullup
Azero zero zero_src
.model zero_src d_pulldown
Aout [up_d dn_d] [up dn] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* pump, 300 uA each way
Bup vdd cp i = 300u*v(up)/1.2
Bdn cp 0 i = 300u*v(dn)/1.2

* third-order filter
R1 cp n1 6k
C1 n1 0 72p
C2 cp 0 2.4p
R3 cp vctrl 5k
C3 vctrl 0 0.5p

* oscillator: 6 GHz at 0.575 V, 350 MHz/V. The integrator keeps only the
* deviation from 6 GHz, so its node stays small and the step control sees
* the phase itself.
Bdev 0 phase i = 350e6*(v(vctrl) - 0.575)
Cdev phase 0 1
Rdev phase 0 1e12
Bosc osc 0 v = sin(2*pi*(6e9*time + v(phase) + phase0))

* divide by 30 from the same phase, rising edge where the phase crosses a whole 30 cycles
Bdiv div 0 v = 0.6 + 0.6*tanh(20*sin(2*pi*(6e9*time + v(phase) + phase0)/30))

* start 100 ps late: divider edge 100 ps after the reference's mid-swing
.param phase0 = {-(1.05n + 100p)*6e9}
.ic v(n1)=0.575 v(cp)=0.575 v(vctrl)=0.575 v(phase)=0

.options method=trap
.control
set num_threads=1
tran 1p 1.5u 0 3.3p uic
set wr_singlescale
set wr_vecnames
wrdata pll.txt v(ref) v(div) v(osc) v(up) v(dn) v(vctrl) i(vdd)
quit
.endc
.end
