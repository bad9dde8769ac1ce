* A finger whose drain perimeter is not a number
.subckt pass VIN VG VOUT
X0 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
X1 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11x as=2p ps=12u w=10u l=0.5u
.ends pass
