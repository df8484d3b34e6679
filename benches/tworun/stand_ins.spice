* Behavioural oscillator and divide-by-30 of the settling run, fitted at the corner

* Oscillator fitted at this corner, f = f0 + gain (v - v0) + curve (v - v0)^2.
* The integrator holds only the phase in cycles away from 6 GHz, so the step
* control sees the phase error itself. Nothing here runs at the tank's rate.
.subckt tw_vco vctrl phase VSS
Bdev VSS phase i = {fit_f0} + {fit_gain}*(v(vctrl) - {vc_mid}) + {fit_curve}*(v(vctrl) - {vc_mid})^2 - {ftarget}
Cdev phase VSS 1
Rdev phase VSS 1e12
* varactor channels and wire, estimated
XCv vctrl VSS cap_cmim w=10u l=10u
.ends tw_vco

* Divide by 30 with the chain's fitted delay. The output rises when the tank's
* cycle count, taken div_delay_cycles back, passes a multiple of 30.
.subckt tw_div30 phase out VDD VSS
Bout drive VSS v = v(VDD)/2*(1 + tanh(50*sin(2*pi*({fref}*time + (v(phase) - {div_delay_cycles})/30))))
Rout drive mid 100
* The chain's own output cell gives div_clk the edge of div23_cmos. The detector's input
* buffer is slower on a slower edge, so a sharper one would shift the lock point.
Xob out mid VDD VSS sg13g2_buf_2
Xwo out VSS cparasitic c=5f
.ends tw_div30
