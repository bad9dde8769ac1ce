v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias network} -400 -620 0 0 0.6 0.6 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=vcn}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vcp}
T {Input diode} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=MB0 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=GND}
T {5 uA at the sinks' density, IBIAS near 0.8 V} 60 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -480 0 0 {name=RF w=1e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -510 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 400 -450 0 1 {name=l6 lab=vbn}
T {5 kOhm with the sink gates filters pin noise} 420 -490 0 0 0.25 0.25 {}
T {PMOS reference, 2.5 uA} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MB1 l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} -20 -220 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 20 -220 0 1 {name=l10 lab=GND}
T {half of MB0} 60 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MB2 l=3u w=37.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} -20 -340 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 20 -310 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -340 0 1 {name=l14 lab=VIN}
T {tail density, MT is 16 of these} 60 -350 0 0 0.25 0.25 {}
T {Cascode gate for the sinks, 1.25 uA} 400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -340 0 0 {name=MB3 l=3u w=18.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 380 -340 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 420 -310 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 420 -340 0 1 {name=l18 lab=VIN}
T {half of MB2} 460 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=MB4 l=20u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l19 lab=vcn}
C {lab_pin.sym} 380 -220 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 420 -190 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 420 -220 0 1 {name=l22 lab=GND}
T {W/L of 1/8 sets vcn so the sinks sit near 58 mV above saturation at ff, 125 C; 50 um2 keeps its sigma Vt near 1.4 mV} 460 -230 0 0 0.25 0.25 {}
T {Cascode gate for the tail and load, 1.25 uA} 900 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 0 {name=MB6 l=5.7u w=9.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 880 -340 0 0 {name=l24 lab=vcp}
C {lab_pin.sym} 920 -310 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 920 -340 0 1 {name=l26 lab=VIN}
T {W/L 1.6 splits the load stack, ML and MLC 17 to 20 mV above saturation through the load step at ff, 125 C; 52 um2 for sigma Vt near 0.9 mV} 960 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -220 0 0 {name=MB5 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l27 lab=vcp}
C {lab_pin.sym} 880 -220 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 920 -190 0 1 {name=l29 lab=GND}
C {lab_pin.sym} 920 -220 0 1 {name=l30 lab=GND}
T {quarter of MB0} 960 -230 0 0 0.25 0.25 {}
