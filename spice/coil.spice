* coil
.subckt coil a b ct VSS

* Center-tapped pi model, 1.0 nH differential with k = 0.5 between the halves.
* The series R gives Q = 10 at 6 GHz (2*pi*6G*1.0n/10 = 3.77 ohm, half a side).
* Common-mode currents see only L(1-k) a side, which keeps the common mode from oscillating.
L1 a ma 0.3333n
R1 ma ct 1.885
L2 ct mb 0.3333n
R2 mb b 1.885
K12 L1 L2 0.5

* turn-to-substrate capacitance
C1 a VSS 15f
C2 b VSS 15f
C3 ct VSS 10f
.ends coil
