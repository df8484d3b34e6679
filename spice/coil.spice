* coil
.subckt coil a b ct VSS

* Center-tapped pi model, 0.922 nH differential with k = 0.5 between the halves.
* The series R gives Q = 10 at 6 GHz (2*pi*6G*0.922n/10 = 3.48 ohm, half a side).
* 0.922 nH, not 1.0: the drawn tank's wiring and switch fingers add about 45 fF across it,
* and this puts the extracted tank's bands back over 5.85 to 6.15 GHz at every corner.
* Common-mode currents see only L(1-k) a side, which keeps the common mode from oscillating.
L1 a ma 0.3073n
R1 ma ct 1.738
L2 ct mb 0.3073n
R2 mb b 1.738
K12 L1 L2 0.5

* turn-to-substrate capacitance
C1 a VSS 15f
C2 b VSS 15f
C3 ct VSS 10f
.ends coil
