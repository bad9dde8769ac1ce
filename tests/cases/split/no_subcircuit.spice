* no subcircuit
Cw0 A B 1e-15
