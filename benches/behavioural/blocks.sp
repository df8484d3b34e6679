* Behavioural stand-ins for the loop's blocks, with the same ports as spice/
* XSPICE delays are set explicitly, because their default is 1 ns.

.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* bias: 20 uA into the reference device of each rail
.subckt bias en vbn vbg VDD VSS
Bn VDD vbn i = 20u*(v(en) > 0.6 ? 1 : 0)
Xn vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Bg VDD vbg i = 20u*(v(en) > 0.6 ? 1 : 0)
Xg vbg vbg VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Rn vbn VSS 100meg
Rg vbg VSS 100meg
.ends bias

.subckt refbuf ref_in ref VDD VSS
Bbuf ref_b VSS v = 0.6 + 0.6*tanh(10*(v(ref_in) - 0.6))
Rbuf ref_b ref 100
Cbuf ref VSS 20f
.ends refbuf

* tri-state detector, 150 ps reset delay; guard and lock sampler left out
.subckt pfd ref div clr guard up upb dn dnb lock_hit VDD VSS
Ain [ref div clr] [ref_d div_d clr_d] beh_adc
Aup one ref_d zero rst up_d upb_d dff
Adn one div_d zero rst dn_d dnb_d dff
Aboth [up_d dn_d] both and_rst
Arst [both clr_d] rst or_rst
Aone one one_src
Azero zero zero_src
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] beh_dac
Rhit lock_hit VSS 1k
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model and_rst d_and(rise_delay=150p fall_delay=20p)
.model or_rst d_or(rise_delay=1p fall_delay=1p)
.model one_src d_pullup
.model zero_src d_pulldown
.ends pfd

* pump: (10 + trim) x 20 uA each way, both off while hiz is high
.subckt cp up upb dn dnb hiz t0 t1 t2 t3 vbn out VDD VSS
Bpump VSS out i = (10 + (v(t0) > 0.6) + 2*(v(t1) > 0.6) + 4*(v(t2) > 0.6) + 8*(v(t3) > 0.6))*20u
+ * (v(hiz) > 0.6 ? 0 : 1) * (v(up) - v(dn))/1.2
.ends cp

.subckt lpf cp vctrl park VDD VSS
R1 cp nc1 6k
C1 nc1 VSS 72p
C2 cp VSS 2.4p
R3 cp vctrl 5k
C3 vctrl VSS 0.5p
Bpark VSS cp i = (v(park) > 0.6 ? (0.6 - v(cp))/1k : 0)
.ends lpf

.subckt vmon vctrl vbn vlo vhi VDD VSS
Blo vlo VSS v = 0.6 - 0.6*tanh(50*(v(vctrl) - 0.48))
Bhi vhi VSS v = 0.6 + 0.6*tanh(50*(v(vctrl) - 0.72))
.ends vmon

* oscillator: f0 at v0 with gain kvco; the integrator keeps only the
* deviation from f0, so the step control sees the phase itself
.subckt vco vctrl b0 b1 b2 b3 vbg park outp outn VDD VSS
.param f0=6e9 v0=0.575 kvco=350e6 vcm=0.9 amp=0.3 phase0=0
Bdev VSS phase i = kvco*(v(vctrl) - v0)
Cdev phase VSS 1
Rdev phase VSS 1e12
Bp outp VSS v = vcm + amp*sin(2*pi*(f0*time + v(phase) + phase0))
Bn outn VSS v = vcm - amp*sin(2*pi*(f0*time + v(phase) + phase0))
.ends vco

* divider chain: the 2/3 cells are coupled through their modulus, so the
* chain is replaced as a whole: div2_cml halves, the CML 2/3 cells pass the
* clock on, and div23_cmos divides by 15
.subckt div2_cml inp inn vbn outp outn VDD VSS
Ain [clk] [clk_d] beh_adc
Bclk clk VSS v = 0.6 + 0.6*tanh(20*(v(inp) - v(inn)))
Adiv clk_d out_d fdiv2
.model fdiv2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
Aout [out_d] [out] beh_dac
Bp outp VSS v = 0.9 + 0.3*(2*v(out)/1.2 - 1)
Bn outn VSS v = 0.9 - 0.3*(2*v(out)/1.2 - 1)
.ends div2_cml

.subckt div23_cml inp inn p modinp modinn vbn outp outn modoutp modoutn VDD VSS
Bp outp VSS v = v(inp)
Bn outn VSS v = v(inn)
Bmp modoutp VSS v = 1.1
Bmn modoutn VSS v = 0.7
.ends div23_cml

.subckt cml2cmos inp inn vbn out VDD VSS
Bout out VSS v = 0.6 + 0.6*tanh(20*(v(inp) - v(inn)))
.ends cml2cmos

.subckt div23_cmos clk p modin out modoutp modoutn VDD VSS
Ain [clk] [clk_d] beh_adc
Adiv clk_d out_d fdiv15
.model fdiv15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=10p fall_delay=10p)
Aout [out_d] [out] beh_dac
Bmp modoutp VSS v = 1.1
Bmn modoutn VSS v = 0.7
.ends div23_cmos

.subckt outbuf inp inn en half vbn outp outn VDD VSS
Bp outp VSS v = v(inp)
Bn outn VSS v = v(inn)
.ends outbuf
