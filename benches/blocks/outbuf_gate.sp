blocks: output gate alone, out_en falling to the gate-closed acknowledge
.include header.spice
.include netlist.spice
.include levels.spice

* Supply, bias, tank stand-in, divider clocks, register bits and loads as in the buffer bench,
* which runs the same drive through twelve write blocks; this deck runs its first block only.
.param swing_low=0.3 swing_high=0.8
.param powerup=0 tbias={powerup ? 0.5n : -1n} tbuf={powerup ? 0.5n : 1n} tdiv={powerup ? 2n : 0}
.param tb={10n+10n/12} t0=8n tsw={t0+6*tb} t1={tsw+10n+5n/12} treset={t1+6*tb+12n}
.param tstop={powerup ? 20n : treset+1n}

* supply and bias block
VSUP VDD 0 {vdd}
VGND VSS 0 0
BBE be_src VSS V = {vdd}*min(1, max(0, (time - {tbias})/50p)) * (time < {treset} ? 1 : 0)
BBB bb_src VSS V = {vdd}*min(1, max(0, (time - {tbuf})/50p)) * (time < {treset} ? 1 : 0)
XRBE be_src bias_on VSS rppd w=1u l=3.62u
XRBB bb_src bias_en VSS rppd w=1u l=3.62u
XCBE bias_on VSS cparasitic c=10f
XCBB bias_en VSS cparasitic c=10f
Xbias bias_on vbn vbg VDD VSS bias
XLBN vbn VSS cparasitic c=5p $ rest of the chip on vbn
XLBG vbg VSS cparasitic c=3p $ oscillator tails on vbg
.include bias_ic.spice

* Tank stand-in at 6 GHz through 100 ohm a side, falling crossings at tdiv + k/6 GHz. In
* the power-up run it starts with the bias enable and reaches swing_low in 20 ns.
VAMP amp VSS PWL(0 {powerup ? 0 : swing_low} 0.5n {powerup ? 0 : swing_low} 20.5n {swing_low}
+ {tsw} {swing_low} {tsw+5n} {swing_high})
BTP tankp VSS V = {vdd} - v(amp)*sin(6.2831853*6e9*(time - {tdiv}))
BTN tankn VSS V = {vdd} + v(amp)*sin(6.2831853*6e9*(time - {tdiv}))
XRTP tankp inp VSS rppd w=2u l=0.5u
XRTN tankn inn VSS rppd w=2u l=0.5u

* Divider clocks from tdiv on, each through the output resistance of its cell. Edge times
* in the 5 ns cycle are those of the divider chain driven by this stand-in at tt; its CML
* edges move under 10 ps and its CMOS edge under 50 ps at slow and fast. The CML swings
* are the least of the three corners.
VD2P d2p_src VSS PULSE({vdd-0.32} {vdd} {tdiv+187p} 30p 30p 136.67p 333.33p)
VD2N d2n_src VSS PULSE({vdd} {vdd-0.32} {tdiv+187p} 30p 30p 136.67p 333.33p)
XRD2P d2p_src d2p VSS rppd w=2u l=3.2u
XRD2N d2n_src d2n VSS rppd w=2u l=3.2u
VD4P d4p_src VSS PWL(0p {vdd} 265p {vdd} 325p {vdd-0.45} 590p {vdd-0.45} 650p {vdd} 928p {vdd}
+ 988p {vdd-0.45} 1598p {vdd-0.45} 1658p {vdd} 1932p {vdd} 1992p {vdd-0.45} 2257p {vdd-0.45}
+ 2317p {vdd} 2599p {vdd} 2659p {vdd-0.45} 2923p {vdd-0.45} 2983p {vdd} 3266p {vdd}
+ 3326p {vdd-0.45} 3590p {vdd-0.45} 3650p {vdd} 3932p {vdd} 3992p {vdd-0.45} 4257p {vdd-0.45}
+ 4317p {vdd} 4599p {vdd} 4659p {vdd-0.45} 4923p {vdd-0.45} 4983p {vdd} 5000p {vdd}) r=0 td={tdiv}
VD4N d4n_src VSS PWL(0p {vdd-0.45} 265p {vdd-0.45} 325p {vdd} 590p {vdd} 650p {vdd-0.45}
+ 928p {vdd-0.45} 988p {vdd} 1598p {vdd} 1658p {vdd-0.45} 1932p {vdd-0.45} 1992p {vdd}
+ 2257p {vdd} 2317p {vdd-0.45} 2599p {vdd-0.45} 2659p {vdd} 2923p {vdd} 2983p {vdd-0.45}
+ 3266p {vdd-0.45} 3326p {vdd} 3590p {vdd} 3650p {vdd-0.45} 3932p {vdd-0.45} 3992p {vdd}
+ 4257p {vdd} 4317p {vdd-0.45} 4599p {vdd-0.45} 4659p {vdd} 4923p {vdd} 4983p {vdd-0.45}
+ 5000p {vdd-0.45}) r=0 td={tdiv}
XRD4P d4p_src d4p VSS rppd w=1u l=5.9u
XRD4N d4n_src d4n VSS rppd w=1u l=5.9u
VD8 d8_src VSS PWL(0p 0 158p 0 208p {vdd} 795p {vdd} 845p 0 2491p 0 2541p {vdd} 3130p {vdd}
+ 3180p 0 3825p 0 3875p {vdd} 4463p {vdd} 4513p 0 5000p 0) r=0 td={tdiv}
XRD8 d8_src d8 VSS rppd w=1u l=3.62u
XCD2P d2p VSS cparasitic c=12f $ first 2/3 cell's clock pairs
XCD2N d2n VSS cparasitic c=12f
XCD4P d4p VSS cparasitic c=12f $ second 2/3 cell's clock pairs
XCD4N d4n VSS cparasitic c=12f
XCD8 d8 VSS cparasitic c=10f $ CMOS 2/3 cell

* Register bits from the logic through 1 kohm. A write block of tb = 10 10/12 ns writes
* en high together with a change of half (a combined write) at its start and en low
* 2.4 ns later, and each block meets the 5 ns divider cycle 10/12 ns later than the one
* before. The swing_high blocks are 5/12 ns later again, so the twelve blocks take twelve
* phases. The reset block writes en and half high and the bias enable falls 10 ns later.
VENA ena VSS PWL(0 0 0.05n {vdd} 2.4n {vdd} 2.45n 0 {tb} 0) r=0 td={t0}
VENB enb VSS PWL(0 0 0.05n {vdd} 2.4n {vdd} 2.45n 0 {tb} 0) r=0 td={t1}
VHA ha VSS PWL(0 0 0.05n {vdd} {tb} {vdd} {tb+0.05n} 0 {2*tb} 0) r=0 td={t0}
VHB hb VSS PWL(0 0 0.05n {vdd} {tb} {vdd} {tb+0.05n} 0 {2*tb} 0) r=0 td={t1}
BEN en_src VSS V = {powerup ? 0 : 1} * ((time < {tsw} ? v(ena) : 0)
+ + (time > {t1-1n} && time < {t1+6*tb-1n} ? v(enb) : 0)
+ + {vdd}*min(1, max(0, (time - ({treset-10n}))/50p)) * (time < {treset} ? 1 : 0))
BHF half_src VSS V = {powerup ? 0 : 1} * ((time < {tsw} ? v(ha) : 0)
+ + (time > {t1-1n} && time < {t1+6*tb-1n} ? v(hb) : 0)
+ + {vdd}*min(1, max(0, (time - ({treset-10n}))/50p)))
XREN en_src en VSS rppd w=1u l=3.62u
XRHF half_src half VSS rppd w=1u l=3.62u
XCENW en VSS cparasitic c=10f
XCHFW half VSS cparasitic c=10f

Xoutbuf inp inn d2p d2n d4p d4n d8 en half bias_en vbn outp outn gate_closed VDD VSS outbuf
* Its flip-flops are cleared while bias_en is low, and its latches start from the zeros they give.
.include outbuf_off.spice
XCGC gate_closed VSS cparasitic c=10f $ logic input and wire

* sampler input and its wire, each side
XCSP outp VSS cap_cmim w=5.77u l=5.77u
XCSN outn VSS cap_cmim w=5.77u l=5.77u
XCWP outp VSS cparasitic c=20f
XCWN outn VSS cparasitic c=20f

.options method=trap
.control
set num_threads=1
save v(outp) v(outn) v(en) v(gate_closed) v(VDD)
tran 5p 20n 0 5p
let vh = v(VDD)[0]/2
let out_diff = v(outp) - v(outn)
let vgate = v(gate_closed)
let t_off = -1
let t_ack = -1
let t_last = -1
meas tran t_off when v(en)=$&vh fall=1 from=8n
meas tran t_ack when vgate=$&vh rise=1 from=$&t_off
meas tran t_last when out_diff=0 cross=last from=8n to=$&t_ack
let out_gate_ns = (t_ack - t_off)*1e9
let gate_ack_margin_ns = (t_ack - t_last)*1e9
echo "out_gate_ns = $&out_gate_ns"
echo "gate_ack_margin_ns = $&gate_ack_margin_ns"
.endc
.end
