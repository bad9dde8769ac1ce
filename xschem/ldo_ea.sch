v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier: folded cascode, PMOS input} -400 -620 0 0 0.6 0.6 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vcn}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=vbp}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=vcp}
T {Tail} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT l=3u w=600u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=ts}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VIN}
T {40 uA, 16x the 2.5 uA reference, Vov 0.13 V} 60 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MTC l=0.5u w=300u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=ts}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -380 0 1 {name=l8 lab=VIN}
T {cascode in weak inversion, wide so ts sits 40 mV above the saturation of MT with vcp set for the load} 60 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=l9 lab=ts}
C {lab_pin.sym} 400 -470 0 1 {name=l10 lab=VIN}
T {0.49 pF clamp on the tail cascode source} 420 -510 0 0 0.25 0.25 {}
T {Input pair} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M1 l=1u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -20 -240 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 20 -210 0 1 {name=l13 lab=f1}
C {lab_pin.sym} 20 -240 0 1 {name=l14 lab=tail}
T {120 um2 for 0.3 mV sigma, weak inversion at 20 uA for gm} 60 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=M2 l=1u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 380 -240 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 420 -210 0 1 {name=l17 lab=f2}
C {lab_pin.sym} 420 -240 0 1 {name=l18 lab=tail}
T {matched to M1, own well at the tail} 460 -250 0 0 0.25 0.25 {}
T {Sinks and cascodes} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MS1 l=5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=f1}
C {lab_pin.sym} -20 140 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 20 140 0 1 {name=l22 lab=GND}
T {30 uA, Vov 0.25 V, 300 um2 for 1 mV sigma at FB} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MS2 l=5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l23 lab=f2}
C {lab_pin.sym} 380 140 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 420 140 0 1 {name=l26 lab=GND}
T {matched to MS1} 460 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=f1}
C {lab_pin.sym} 20 0 0 1 {name=l30 lab=GND}
T {10 uA branch, gm for the folding pole} 60 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MC2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=f2}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=GND}
T {matched to MC1} 460 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l35 lab=f1}
C {lab_pin.sym} 800 30 0 1 {name=l36 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CF2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 1000 30 0 1 {name=l38 lab=GND}
T {0.15 pF folding-node clamps, pole above 60 MHz} 800 -70 0 0 0.25 0.25 {}
T {Load, wide-swing cascode mirror} 0 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=ML1 l=1.5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} -20 340 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=l1}
C {lab_pin.sym} 20 340 0 1 {name=l42 lab=VIN}
T {10 uA near weak inversion, W/L 100 for a low saturation voltage, 225 um2 for 0.2 mV at FB, and half the gate capacitance of L = 3 um on d1} 60 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 340 0 0 {name=ML2 l=1.5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 380 340 0 0 {name=l44 lab=d1}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=l2}
C {lab_pin.sym} 420 340 0 1 {name=l46 lab=VIN}
T {matched to ML1} 460 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MLC1 l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=l1}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=vcp}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=d1}
C {lab_pin.sym} 20 480 0 1 {name=l50 lab=VIN}
T {weak inversion, W/L 160 keeps the stack near 0.3 V when hot} 60 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=MLC2 l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l51 lab=l2}
C {lab_pin.sym} 380 480 0 0 {name=l52 lab=vcp}
C {lab_pin.sym} 420 510 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 420 480 0 1 {name=l54 lab=VIN}
T {matched to MLC1} 460 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 340 0 0 {name=CL1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 310 0 1 {name=l55 lab=l1}
C {lab_pin.sym} 800 370 0 1 {name=l56 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=CL2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l57 lab=l2}
C {lab_pin.sym} 1000 370 0 1 {name=l58 lab=VIN}
T {0.22 pF clamps on the load cascode sources} 800 270 0 0 0.25 0.25 {}
T {FB pull-up} 800 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MFB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 780 -240 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 820 -210 0 1 {name=l61 lab=INP}
C {lab_pin.sym} 820 -240 0 1 {name=l62 lab=VIN}
T {About 30 nA. Pulls FB above VREF whenever the trim switches are open at low VIN, so the loop turns the pass device down. Costs 0.3 mV through the divider.} 860 -250 0 0 0.25 0.25 {}
