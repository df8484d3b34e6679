* Divide-by-2 held in one of its states for the operating point (.ic, released at t = 0).
* With the tank static both clock pairs are half on, and the latch pairs then hold either
* state, so the solver needs one.
.ic v(xdiv2.mp)={vdd-0.7} v(xdiv2.mn)={vdd} v(d2_p)={vdd} v(d2_n)={vdd-0.7}
