tilesynth divider chain, N = 30, driven by a tank stand-in

* Chain wiring in pll_core (vco_p, vco_n are the tank nodes, div_clk the divider clock):
*   Xdiv2  vco_p vco_n vbn div2p div2n VDD VSS div2_cml
*   Xdiv4  div2p div2n VDD div4modp div4modn vbn div4p div4n div2modp div2modn VDD VSS div23_cml
*   Xdiv8  div4p div4n VDD div8modp div8modn vbn div8p div8n div4modp div4modn VDD VSS div23_cml
*   Xdivcv div8p div8n vbn div8c VDD VSS cml2cmos
*   Xdivc  div8c VDD VDD div_clk div8modp div8modn VDD VSS div23_cmos
* The three 2/3 cells have p = 1 and the last modin is tied high, which gives 2 x 15.
* The first cell's modulus output (div2modp, div2modn) has no user and stays open.

.param fin=6e9

VDD vdd 0 {vdd}

* bias, 20 uA into the reference device, from its own supply so that idd is the chain alone
VBS vbs 0 {vdd}
IB vbs vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* tank stand-in: 0.35 V per side around VDD, 100 ohm per side
VTP tp 0 dc {vdd} sin({vdd} 0.35 {fin} 0 0 0)
VTN tn 0 dc {vdd} sin({vdd} 0.35 {fin} 0 0 180)
RTP tp vco_p 100
RTN tn vco_n 100

Xdiv2  vco_p vco_n vbn div2p div2n vdd 0 div2_cml
Xdiv4  div2p div2n vdd div4modp div4modn vbn div4p div4n div2modp div2modn vdd 0 div23_cml
Xdiv8  div4p div4n vdd div8modp div8modn vbn div8p div8n div4modp div4modn vdd 0 div23_cml
Xdivcv div8p div8n vbn div8c vdd 0 cml2cmos
Xdivc  div8c vdd vdd div_clk div8modp div8modn vdd 0 div23_cmos

* PFD and logic inputs, 10 fF, and 20 fF of wire
XLIN div_clk 0 cparasitic c=10f
XLWR div_clk 0 cparasitic c=20f

* probes for the measurements, outside the signal path
BIN pin 0 v=v(vco_p)-v(vco_n)
BD2 pd2 0 v=v(div2p)-v(div2n)
BD4 pd4 0 v=v(div4p)-v(div4n)
BD8 pd8 0 v=v(div8p)-v(div8n)
BCV pcv 0 v=v(div8c)-v(vdd)/2
BOUT pout 0 v=v(div_clk)-v(vdd)/2

.options method=trap
.control
set num_threads=1

* 6 GHz run, 8 output periods with the last five measured
let fin = 6e9
let tstep = 1/(50*fin)
let tstop = 240/fin
let to3 = 0
let to4 = 0
let to5 = 0
let to6 = 0
let to7 = 0
let to8 = 0
let tcv = 0
let td8 = 0
let td4 = 0
let td2 = 0
let tin = 0
let iavg = 0
tran $&tstep $&tstop
meas tran to3 when v(pout)=0 rise=3
meas tran to8 when v(pout)=0 rise=8
meas tran to4 when v(pout)=0 rise=4
meas tran to5 when v(pout)=0 rise=5
meas tran to6 when v(pout)=0 rise=6
meas tran to7 when v(pout)=0 rise=7
let counts = vector(5)
let counts[0] = (to4 - to3)*fin
let counts[1] = (to5 - to4)*fin
let counts[2] = (to6 - to5)*fin
let counts[3] = (to7 - to6)*fin
let counts[4] = (to8 - to7)*fin
let ratio = (to8 - to3)*fin/5
let spread = vecmax(counts) - vecmin(counts)

* delay, walked back one stage at a time from an output edge
* The start values stay put when a measure misses, which makes the figures visibly wrong.
meas tran tcv when v(pcv)=0 rise=last to=$&to6
meas tran td8 when v(pd8)=0 rise=last to=$&tcv
meas tran td4 when v(pd4)=0 rise=last to=$&td8
meas tran td2 when v(pd2)=0 rise=last to=$&td4
meas tran tin when v(pin)=0 fall=last to=$&td2
let delay_ps = (to6 - tin)*1e12

meas tran iavg avg i(VDD) from=$&to3 to=$&to8
let idd_ma = -iavg*1e3
echo "ratio = $&ratio"
echo "count_spread = $&spread"
echo "delay_ps = $&delay_ps"
echo "idd_ma = $&idd_ma"

* 6.6 GHz run for the speed check
setplot const
let fin = 6.6e9
alterparam fin = 6.6e9
reset
let tstep = 1/(50*fin)
let tstop = 240/fin
let tf3 = 0
let tf4 = 0
let tf5 = 0
let tf6 = 0
let tf7 = 0
let tf8 = 0
tran $&tstep $&tstop
meas tran tf3 when v(pout)=0 rise=3
meas tran tf4 when v(pout)=0 rise=4
meas tran tf5 when v(pout)=0 rise=5
meas tran tf6 when v(pout)=0 rise=6
meas tran tf7 when v(pout)=0 rise=7
meas tran tf8 when v(pout)=0 rise=8
let fcounts = vector(5)
let fcounts[0] = (tf4 - tf3)*fin
let fcounts[1] = (tf5 - tf4)*fin
let fcounts[2] = (tf6 - tf5)*fin
let fcounts[3] = (tf7 - tf6)*fin
let fcounts[4] = (tf8 - tf7)*fin
let fmax_ok = 0
if (vecmax(fcounts) < 30.1) & (vecmin(fcounts) > 29.9)
  let fmax_ok = 1
end

echo "fmax_ok = $&fmax_ok"
.endc
.end
