* a capacitor whose value is not a number
.subckt cell A B GND
C0 A B two
.ends
