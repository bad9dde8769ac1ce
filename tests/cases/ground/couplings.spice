* two couplings, a capacitor to ground and a resistor
.subckt cell A B GND
X0 A B GND rppd l=1.58u w=2u
C0 A B 2f
C1 GND A 1f
C2 B C 0.5f
C3 C GND 3e-15
.ends
