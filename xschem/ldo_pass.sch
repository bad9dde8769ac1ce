v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pass device} -400 -260 0 0 0.6 0.6 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VG}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.5u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {120 fingers of 10 um. 1200 um puts 1.2 mA in weak inversion, so the
Miller path alone holds the first 100 ns of a load step. Dropout about
80 mV at 10 mA, ss, -40 C, gate at 0.4 V. L 0.5 um for the 3.3 V gate rating.} 60 -20 0 0 0.25 0.25 {}
