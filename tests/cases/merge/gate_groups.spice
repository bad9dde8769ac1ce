* Two groups of two fingers on different gates
.subckt pair VIN A B OUT
X0 OUT A VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
X1 OUT B VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
X2 OUT A VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
X3 OUT B VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u
.ends pair
