* The 2/3 cells behind the divide-by-2 held in one of their states for the operating point
* (.ic, released at t = 0). Each latch holds or tracks a static clock.

* first CML cell: output, mod output and sw high, a low
.ic v(xdiv23a.a)={vdd-0.7} v(xdiv23a.ab)={vdd} v(d3a_p)={vdd} v(d3a_n)={vdd-0.7}
.ic v(mod_spare_p)={vdd} v(mod_spare_n)={vdd-0.7} v(xdiv23a.swp)={vdd} v(xdiv23a.swn)={vdd-0.7}

* second CML cell, the same state
.ic v(xdiv23b.a)={vdd-0.7} v(xdiv23b.ab)={vdd} v(d3b_p)={vdd} v(d3b_n)={vdd-0.7}
.ic v(mod_a_p)={vdd} v(mod_a_n)={vdd-0.7} v(xdiv23b.swp)={vdd} v(xdiv23b.swn)={vdd-0.7}

* CMOS cell with its clock high: q1 and fo low, mod output and sw high
.ic v(xdiv23c.xp1.qint)=0 v(xdiv23c.xp1.qint_b)={vdd}
.ic v(xdiv23c.xp2.qint)=0 v(xdiv23c.xp2.qint_b)={vdd}
.ic v(xdiv23c.xe1.qint)={vdd} v(xdiv23c.xe1.qint_b)=0
.ic v(xdiv23c.xe2.qint)={vdd} v(xdiv23c.xe2.qint_b)=0
