* Four fingers of one device, one listed with drain and source exchanged,
* beside fingers that differ in length, width or nets
.subckt pass VIN VG VOUT VB
X0 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=0
Cw0 VG VIN 1.3e-13
X1 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=0
X2 VIN VG VOUT VIN sg13_hv_pmos ad=2p pd=12u as=1p ps=11u w=10u l=0.5u pre_layout=0
X3 VOUT VG VIN VIN sg13_hv_pmos ad=3p pd=13u as=4p ps=14u w=10u l=0.5u pre_layout=0
X4 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=1u pre_layout=0
X5 VOUT VB VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=0
X6 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=5u l=0.5u pre_layout=0
Cw1 VOUT untied_substrate 1.53085e-14
Rsubstrate untied_substrate 0 1m
.ends pass
