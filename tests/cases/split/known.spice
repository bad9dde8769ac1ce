* three resistors in series with their bodies, a MOS device and couplings
.subckt cell A B GND
X0 A net_1_2 GND rppd l=1.58u w=2u
X1 net_1_2 net_3_2 GND rppd l=1.58u w=2u
X2 net_3_2 B GND rppd l=1.58u w=2u
X3 B A GND GND sg13_hv_nmos w=1u l=0.5u pre_layout=0
Rfloat0 net_0_0 0 1e15
Rfloat1 net_2_0 0 1e15
Rfloat2 net_4_0 0 1e15
Cw0 GND net_0_0 2e-15
Cw1 A net_0_0 1e-15
Cw2 net_0_0 net_2_0 8e-16
Cw3 net_2_0 net_4_0 4e-16
Cw4 GND net_4_0 3e-15
Cw5 B net_2_0 6e-16
Cw6 A B 5e-15
Cw7 A GND 7e-16
Cw8 GND net_1_2 2.5e-16
.ends cell
