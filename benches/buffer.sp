outbuf through enable, disable and rate changes at six clock phases

* supply and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
IREF VDD vbn 20u
XMREF vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.5u $ bias reference device, 20 uA

* tank stand-in: 6 GHz, 0.35 V a side around VDD, 100 ohm a side
VTP tankp 0 SIN({vdd} 0.35 6G)
VTN tankn 0 SIN({vdd} -0.35 6G)
XRTP tankp inp VSS rppd w=2u l=0.5u
XRTN tankn inn VSS rppd w=2u l=0.5u

* Register bits from the logic, 50 ps edges through 1 kohm. One block of writes repeats
* six times. The block is 69 ns plus a sixth of a clock period, so each repeat meets the
* clock one sixth of a period later. Times in the block, in ns:
*   0 en up at full rate, 2 en down
*   4 half up with the gate closed, 9 en up at half rate, 11 en down
*  13 en up and half down together, 15 en down
*  17 en up and half up together
*  19 en down, 24 half down, 29 en up (rate change while running, half rate to full)
*  31 en down, 36 half up, 41 en up (full rate to half)
*  43 en down, 45 half down with the gate closed
*  65 en up at full rate, 20 ns after that rate change, 67 en down
* The logic never changes half while en is high, so neither does this bench.
VEN en_src 0 PWL(0 0 0.05n {vdd} 2n {vdd} 2.05n 0 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0
+ 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0
+ 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0
+ 65n 0 65.05n {vdd} 67n {vdd} 67.05n 0 69.0277778n 0) r=0 td=2n
VHALF half_src 0 PWL(0 0 4n 0 4.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd}
+ 24n {vdd} 24.05n 0 36n 0 36.05n {vdd} 45n {vdd} 45.05n 0 69.0277778n 0) r=0 td=2n
XREN en_src en VSS rppd w=1u l=3.62u
XRHALF half_src half VSS rppd w=1u l=3.62u
XCENW en VSS cparasitic c=10f
XCHALFW half VSS cparasitic c=10f

XDUT inp inn en half vbn outp outn VDD VSS outbuf

* sampler input and its wire, each side
XCSP outp VSS cap_cmim w=5.77u l=5.77u
XCSN outn VSS cap_cmim w=5.77u l=5.77u
XCWP outp VSS cparasitic c=20f
XCWN outn VSS cparasitic c=20f

.options method=trap
.tran 3.333p 416n 0 3.333p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata buffer.dat v(outp) v(outn) v(half)

* whole run, and running at full rate (2.5 to 3.5 ns)
meas tran supply_a avg i(vsup) from=2n to=416n
meas tran supply_full_a avg i(vsup) from=2.5n to=3.5n
let supply = -supply_a*1000
let supply_full = -supply_full_a*1000
echo "supply_ma = $&supply"
echo "supply_full_ma = $&supply_full"

* differential swing at full rate and at half rate (41 to 43 ns of the first block)
let out_diff = v(outp) - v(outn)
meas tran full_high max out_diff from=2.5n to=3.5n
meas tran full_low min out_diff from=2.5n to=3.5n
meas tran half_high max out_diff from=44n to=45n
meas tran half_low min out_diff from=44n to=45n
let swing_full = full_high - full_low
let swing_half = half_high - half_low
echo "swing_full_vpp = $&swing_full"
echo "swing_half_vpp = $&swing_half"
.endc
.end
