* The same four fingers, the exchanged one listed first
.subckt pass VIN VG VOUT
X2 VIN VG VOUT VIN sg13_hv_pmos ad=2p pd=12u as=1p ps=11u w=10u l=0.5u pre_layout=0
X0 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=0
X1 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=0
X3 VOUT VG VIN VIN sg13_hv_pmos ad=3p pd=13u as=4p ps=14u w=10u l=0.5u pre_layout=0
.ends pass
