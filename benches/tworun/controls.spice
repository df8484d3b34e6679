* Control pins of the loop decks, each held at a rail through 100 ohm, except the bank
* code, which comes from kit logic cells as the logic drives it: held through 100 ohm, the
* bank switches' gates stay still at the tank's rate and the bands that have switches on
* run up to 14 MHz lower (bench osc's deck, band 12 at fast and band 7 at tt). The band
* and trim bits come from the parameter file the script writes.
Ren ctl_hi en 100
Rpark 0 park 100
Rhiz 0 hiz 100
Rguard 0 guard 100
Rout_en ctl_hi out_en 100
Rout_half 0 out_half 100
.if (band0 == 1)
Rb0 ctl_hi bl0 100
.else
Rb0 0 bl0 100
.endif
XBb0 b0 bl0 ctl_hi 0 sg13g2_buf_1
.if (trim0 == 1)
Rt0 ctl_hi t0 100
.else
Rt0 0 t0 100
.endif
.if (band1 == 1)
Rb1 ctl_hi bl1 100
.else
Rb1 0 bl1 100
.endif
XBb1 b1 bl1 ctl_hi 0 sg13g2_buf_1
.if (trim1 == 1)
Rt1 ctl_hi t1 100
.else
Rt1 0 t1 100
.endif
.if (band2 == 1)
Rb2 ctl_hi bl2 100
.else
Rb2 0 bl2 100
.endif
XBb2 b2 bl2 ctl_hi 0 sg13g2_buf_1
.if (trim2 == 1)
Rt2 ctl_hi t2 100
.else
Rt2 0 t2 100
.endif
.if (band3 == 1)
Rb3 ctl_hi bl3 100
.else
Rb3 0 bl3 100
.endif
XBb3 b3 bl3 ctl_hi 0 sg13g2_buf_1
.if (trim3 == 1)
Rt3 ctl_hi t3 100
.else
Rt3 0 t3 100
.endif
