* the same couplings with their nets in the other order
.subckt cell A B GND
X0 A B GND rppd l=1.58u w=2u
C0 B A 2f
C1 A GND 1f
C2 C B 0.5f
C3 GND C 3e-15
.ends
