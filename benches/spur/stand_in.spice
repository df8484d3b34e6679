* Oscillator and divide-by-30 of the spur bench, from the gain measured at the corner

* The phase node counts cycles away from 6 GHz, so a long run keeps it exact. While
* mode is high the rate follows only the voltage across R1 (type-I, fast), whose rest
* point is the same zero net pump charge as the real loop's. With mode low it follows
* the measured curve around center, as the real oscillator does.
.subckt spur_vco vctrl cp c1 mode center cycles VSS
Brate VSS cycles i = v(mode)*{spur_boost}*{spur_gain}*(v(cp) - v(c1))
+ + (1 - v(mode))*({spur_gain}*(v(vctrl) - v(center)) + {spur_curve}*(v(vctrl) - v(center))^2)
Cphase cycles VSS 1
Rphase cycles VSS 1e12
* varactor channels and their wire on Vctrl, estimated
XCvar vctrl VSS cap_cmim w=10u l=10u
.ends spur_vco

* Divide by 30. The drive rises each time the count, offset by half a divider period,
* passes a multiple of 30, with edges of about 40 ps, and the chain's own output cell
* (sg13g2_buf_2 in div23_cmos) gives div_clk its real edge.
.subckt spur_div cycles out VDD VSS
Bdrive drive VSS v = 0.5*v(VDD)*(1 - tanh(40*sin(2*pi*({fref}*time + v(cycles)/30))))
Rdrive drive in 100
Xcell out in VDD VSS sg13g2_buf_2
XWout out VSS cparasitic c=5f
.ends spur_div
