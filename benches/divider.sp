tilesynth divider chain, N = 30, driven by a tank stand-in

* Chain wiring in pll_core (vco_p, vco_n are the tank nodes, div_clk the divider clock):
*   Xdiv2  vco_p vco_n vbn div2p div2n VDD VSS div2_cml
*   Xdiv4  div2p div2n VDD div4modp div4modn vbn div4p div4n div2modp div2modn VDD VSS div23_cml
*   Xdiv8  div4p div4n VDD div8modp div8modn vbn div8p div8n div4modp div4modn VDD VSS div23_cml
*   Xdivcv div8p div8n vbn div8c VDD VSS cml2cmos
*   Xdivc  div8c VDD VDD div_clk div8modp div8modn VDD VSS div23_cmos
* The three 2/3 cells have p = 1 and the last modin is tied high, which gives 2 x 15.
* The first cell's modulus output (div2modp, div2modn) has no user and stays open.

* Tank amplitude a side: 0.35 V for the count at 6 GHz, then the least and greatest of the
* range. Every corner and crossing must divide at swing_low. A row sets it lower where bench
* osc gives the tank less, as at the slow corner (band 15, 0.336 Vpp, so 0.168 V a side).
.param fin=6e9 level=0 swing_low=0.2 swing_high=0.75
.param amp_low={swing_low} amp_high={swing_high}
.param amp={level == 1 ? amp_low : (level == 2 ? amp_high : 0.35)}

* The chain's supply rises over the first ns while the bias block's is up from the start.
* With both up at the operating point, Newton's steps through the regenerative cells and
* the bias block's reference fail to converge at one corner or another. With the chain at
* 0 V every latch starts from the same known state, and the bias block finds its own point.
VDD vdd 0 PWL(0 0 1n {vdd})

* bias block from its own supply, so that idd is the chain alone
* vbg and vbn carry the estimated rest of the chip, 3 pF and 5 pF.
VBS vbs 0 {vdd}
Xen en vbs vbs 0 sg13g2_buf_1
Xbias en vbn vbg vbs 0 bias
XLBG vbg 0 cparasitic c=3p
XLBN vbn 0 cparasitic c=5p

* tank stand-in, amp per side around VDD, 100 ohm per side
VTP tp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
VTN tn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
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

* 6 GHz at 0.35 V, 9 output periods, rises 3 to 8 measured to leave room for a slow start
* Every time starts at 0 before its measure, so a missed edge shows up as a large count_error.
let fin = 6e9
let tstep = 1/(50*fin)
let tstop = 270/fin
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
meas tran to4 when v(pout)=0 rise=4
meas tran to5 when v(pout)=0 rise=5
meas tran to6 when v(pout)=0 rise=6
meas tran to7 when v(pout)=0 rise=7
meas tran to8 when v(pout)=0 rise=8
let counts = vector(5)
let counts[0] = (to4 - to3)*fin
let counts[1] = (to5 - to4)*fin
let counts[2] = (to6 - to5)*fin
let counts[3] = (to7 - to6)*fin
let counts[4] = (to8 - to7)*fin
let ratio = floor((to8 - to3)*fin/5 + 0.5)
let count_error = vecmax(abs(counts - 30))
let spread = vecmax(counts) - vecmin(counts)

* delay, walked back one stage at a time from an output edge
meas tran tcv when v(pcv)=0 rise=last to=$&to6
meas tran td8 when v(pd8)=0 rise=last to=$&tcv
meas tran td4 when v(pd4)=0 rise=last to=$&td8
meas tran td2 when v(pd2)=0 rise=last to=$&td4
meas tran tin when v(pin)=0 fall=last to=$&td2
let delay_ps = (to6 - tin)*1e12

meas tran iavg avg i(VDD) from=$&to3 to=$&to8
let idd_ma = -iavg*1e3
echo "ratio = $&ratio"
echo "count_error = $&count_error"
echo "count_spread = $&spread"
echo "delay_ps = $&delay_ps"
echo "idd_ma = $&idd_ma"

* range, 5.4 and 6.6 GHz at swing_low and swing_high, 9 periods, rises 5 to 9 measured
* The chain's supply ramp lifts vbn by about 15 mV for some 30 ns. With slow transistors and
* low R and C the count from rise 3 still carried that start at 5.4 GHz and 0.2 V (1.3 cycles
* out, then exact), so the count begins at rise 5.
set range_error = 0
set d2_swing_min = 10
foreach f 5.4e9 6.6e9
  foreach point 1 2
    alterparam fin = $f
    alterparam level = $point
    reset
    let tstep = 1/(50*$f)
    let tstop = 270/$f
    let tr5 = 0
    let tr6 = 0
    let tr7 = 0
    let tr8 = 0
    let tr9 = 0
    let tank_pp = 0
    let d2pp = 0
    tran $&tstep $&tstop
    let fr = $f
    meas tran tr5 when v(pout)=0 rise=5
    meas tran tr6 when v(pout)=0 rise=6
    meas tran tr7 when v(pout)=0 rise=7
    meas tran tr8 when v(pout)=0 rise=8
    meas tran tr9 when v(pout)=0 rise=9
    meas tran tank_pp pp v(tp) from=$&tr5 to=$&tr9
    meas tran d2pp pp v(pd2) from=$&tr5 to=$&tr9
    let rcounts = vector(4)
    let rcounts[0] = (tr6 - tr5)*fr
    let rcounts[1] = (tr7 - tr6)*fr
    let rcounts[2] = (tr8 - tr7)*fr
    let rcounts[3] = (tr9 - tr8)*fr
    let run_error = vecmax(abs(rcounts - 30))
    let tank_amp = tank_pp/2
    let d2_mvpp = d2pp*1000
    echo "range run $f Hz, $&tank_amp V a side: error $&run_error, divide-by-2 swing $&d2_mvpp mVpp differential"
    if run_error > $range_error
      set range_error = "$&run_error"
    end
    if d2pp < $d2_swing_min
      set d2_swing_min = "$&d2pp"
    end
  end
end
let d2_swing_min_mvpp = $d2_swing_min*1000
echo "d2_swing_min_mvpp = $&d2_swing_min_mvpp"
echo "range_error = $range_error"
.endc
.end
