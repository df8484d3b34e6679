* Output buffer off (en and half low, bias_en low) for the operating point; .ic, released
* at t = 0. Its flip-flops are held by their clears, and its CML latches hold the zeros
* those flip-flops give.

.ic v(xoutbuf.xe4.m)={vdd-0.48} v(xoutbuf.xe4.mb)={vdd} v(xoutbuf.e4)={vdd-0.48} v(xoutbuf.e4b)={vdd}
.ic v(xoutbuf.xh4.m)={vdd-0.48} v(xoutbuf.xh4.mb)={vdd} v(xoutbuf.h4)={vdd-0.48} v(xoutbuf.h4b)={vdd}
.ic v(xoutbuf.xe5.m)={vdd-0.48} v(xoutbuf.xe5.mb)={vdd} v(xoutbuf.e5)={vdd-0.48} v(xoutbuf.e5b)={vdd}
.ic v(xoutbuf.xh5.m)={vdd-0.48} v(xoutbuf.xh5.mb)={vdd} v(xoutbuf.h5)={vdd-0.48} v(xoutbuf.h5b)={vdd}
.ic v(xoutbuf.e6)={vdd-0.4} v(xoutbuf.e6b)={vdd} v(xoutbuf.e7)={vdd-0.4} v(xoutbuf.e7b)={vdd} v(xoutbuf.e9)={vdd-0.4} v(xoutbuf.e9b)={vdd} v(xoutbuf.h6)={vdd-0.4} v(xoutbuf.h6b)={vdd}
.ic v(xoutbuf.e10)={vdd-0.4} v(xoutbuf.e10b)={vdd} v(xoutbuf.e11)={vdd-0.85} v(xoutbuf.e11b)={vdd}
.ic v(xoutbuf.es)={vdd-0.85} v(xoutbuf.esb)={vdd} v(xoutbuf.hs)={vdd-0.85} v(xoutbuf.hsb)={vdd}
.ic v(xoutbuf.a)={vdd-0.6} v(xoutbuf.ab)={vdd} v(xoutbuf.b)={vdd-0.6} v(xoutbuf.bb)={vdd}
