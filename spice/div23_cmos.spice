* div23_cmos
.subckt div23_cmos clk p modin out modoutp modoutn VDD VSS

* prescaler, P1 transparent while clk is low and P2 while it is high
XP1G d1 fo sw VDD VSS sg13g2_nor2_1
XP1 q1 d1 clk VDD VDD VSS sg13g2_dllrq_1
XP2 fo q1 clk VDD VSS sg13g2_dlhq_1

* end-of-cycle logic, E1 transparent while clk is low and E2 while it is high
XE1G d3 modin fo VDD VSS sg13g2_and2_1
XE1 modoutp modoutn d3 clk VDD VDD VSS sg13g2_dllr_1
XE2G d4 modoutp p VDD VSS sg13g2_and2_1
XE2 sw d4 clk VDD VSS sg13g2_dlhq_1

* divider clock to the PFD and the logic
XOB out fo VDD VSS sg13g2_buf_2

* wires
XWO out VSS cparasitic c=5f
XWMP modoutp VSS cparasitic c=10f $ back to the CML cell
XWMN modoutn VSS cparasitic c=10f $ back to the CML cell
.ends
