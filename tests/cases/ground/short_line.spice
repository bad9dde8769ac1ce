* a capacitor with one net
.subckt cell A B GND
C0 A 2f
.ends
