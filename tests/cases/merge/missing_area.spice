* A finger without its source area
.subckt pass VIN VG VOUT
X0 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u ps=12u w=10u l=0.5u
.ends pass
