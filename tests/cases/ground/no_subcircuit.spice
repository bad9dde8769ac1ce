* capacitors outside any subcircuit
C0 A B 2f
