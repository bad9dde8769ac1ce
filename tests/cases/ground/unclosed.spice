* a subcircuit with no end
.subckt cell A B GND
C0 A B 2f
