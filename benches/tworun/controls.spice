* Control pins of the loop decks, each held at a rail through 100 ohm. The band and
* trim bits come from the parameter file the script writes.
Ren ctl_hi en 100
Rpark 0 park 100
Rhiz 0 hiz 100
Rguard 0 guard 100
Rout_en ctl_hi out_en 100
Rout_half 0 out_half 100
.if (band0 == 1)
Rb0 ctl_hi b0 100
.else
Rb0 0 b0 100
.endif
.if (trim0 == 1)
Rt0 ctl_hi t0 100
.else
Rt0 0 t0 100
.endif
.if (band1 == 1)
Rb1 ctl_hi b1 100
.else
Rb1 0 b1 100
.endif
.if (trim1 == 1)
Rt1 ctl_hi t1 100
.else
Rt1 0 t1 100
.endif
.if (band2 == 1)
Rb2 ctl_hi b2 100
.else
Rb2 0 b2 100
.endif
.if (trim2 == 1)
Rt2 ctl_hi t2 100
.else
Rt2 0 t2 100
.endif
.if (band3 == 1)
Rb3 ctl_hi b3 100
.else
Rb3 0 b3 100
.endif
.if (trim3 == 1)
Rt3 ctl_hi t3 100
.else
Rt3 0 t3 100
.endif
