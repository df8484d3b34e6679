* Output buffer running at full rate (en high, half low) for the operating point; .ic,
* released at t = 0. Its flip-flops are out of reset while bias_en is high, so each
* gets its state here.

* kill chain, en, half and gate flip-flops
.ic v(xoutbuf.xk1.net5)={vdd} v(xoutbuf.xk1.net4)={vdd} v(xoutbuf.xk1.net2)=0 v(xoutbuf.xk1.net6)=0
.ic v(xoutbuf.xk2.net5)={vdd} v(xoutbuf.xk2.net4)={vdd} v(xoutbuf.xk2.net2)=0 v(xoutbuf.xk2.net6)=0
.ic v(xoutbuf.xk3.net5)={vdd} v(xoutbuf.xk3.net4)={vdd} v(xoutbuf.xk3.net2)=0 v(xoutbuf.xk3.net6)=0
.ic v(xoutbuf.xe1.net5)={vdd} v(xoutbuf.xe1.net4)={vdd} v(xoutbuf.xe1.net2)=0 v(xoutbuf.xe1.net6)=0
.ic v(xoutbuf.xe2.net5)={vdd} v(xoutbuf.xe2.net4)={vdd} v(xoutbuf.xe2.net2)=0 v(xoutbuf.xe2.net6)=0
.ic v(xoutbuf.xe3.net5)={vdd} v(xoutbuf.xe3.net4)={vdd} v(xoutbuf.xe3.net2)=0 v(xoutbuf.xe3.net6)=0
.ic v(xoutbuf.xh1.net5)=0 v(xoutbuf.xh1.net4)=0 v(xoutbuf.xh1.net2)={vdd} v(xoutbuf.xh1.net6)={vdd}
.ic v(xoutbuf.xh2.net5)=0 v(xoutbuf.xh2.net4)=0 v(xoutbuf.xh2.net2)={vdd} v(xoutbuf.xh2.net6)={vdd}
.ic v(xoutbuf.xg1.net5)={vdd} v(xoutbuf.xg1.net4)={vdd} v(xoutbuf.xg1.net2)=0 v(xoutbuf.xg1.net6)=0

* retiming flops, tank-clocked latches and the ring (a high, b low)
.ic v(xoutbuf.xe4.m)={vdd} v(xoutbuf.xe4.mb)={vdd-0.48} v(xoutbuf.e4)={vdd} v(xoutbuf.e4b)={vdd-0.48}
.ic v(xoutbuf.xh4.m)={vdd-0.48} v(xoutbuf.xh4.mb)={vdd} v(xoutbuf.h4)={vdd-0.48} v(xoutbuf.h4b)={vdd}
.ic v(xoutbuf.xe5.m)={vdd} v(xoutbuf.xe5.mb)={vdd-0.48} v(xoutbuf.e5)={vdd} v(xoutbuf.e5b)={vdd-0.48}
.ic v(xoutbuf.xh5.m)={vdd-0.48} v(xoutbuf.xh5.mb)={vdd} v(xoutbuf.h5)={vdd-0.48} v(xoutbuf.h5b)={vdd}
.ic v(xoutbuf.e6)={vdd} v(xoutbuf.e6b)={vdd-0.4} v(xoutbuf.e7)={vdd} v(xoutbuf.e7b)={vdd-0.4} v(xoutbuf.e9)={vdd} v(xoutbuf.e9b)={vdd-0.4} v(xoutbuf.h6)={vdd-0.4} v(xoutbuf.h6b)={vdd}
.ic v(xoutbuf.e10)={vdd} v(xoutbuf.e10b)={vdd-0.4} v(xoutbuf.e11)={vdd} v(xoutbuf.e11b)={vdd-0.85}
.ic v(xoutbuf.es)={vdd} v(xoutbuf.esb)={vdd-0.85} v(xoutbuf.hs)={vdd-0.85} v(xoutbuf.hsb)={vdd}
.ic v(xoutbuf.a)={vdd} v(xoutbuf.ab)={vdd-0.6} v(xoutbuf.b)={vdd-0.6} v(xoutbuf.bb)={vdd}
