* A subcircuit cut short
.subckt pass VIN VG VOUT
X0 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
