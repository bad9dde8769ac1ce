v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start-up hold} -400 -620 0 0 0.6 0.6 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=vcn}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=VG}
T {Undervoltage stack, 1 uA once VIN clears a PMOS and an NMOS gate} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=MU1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} -20 -20 0 0 {name=l32 lab=u1}
C {lab_pin.sym} 20 10 0 1 {name=l33 lab=u1}
C {lab_pin.sym} 20 -20 0 1 {name=l34 lab=VIN}
T {W/L of 1 raises the threshold; 16 um2 keeps the mismatch of the release near 40 mV} 60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MU2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=u1}
C {lab_pin.sym} -20 100 0 0 {name=l36 lab=u1}
C {lab_pin.sym} 20 130 0 1 {name=l37 lab=u2}
C {lab_pin.sym} 20 100 0 1 {name=l38 lab=GND}
T {second gate of the stack} 60 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 220 0 0 {name=RU w=0.5e-6 l=2885e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 190 0 1 {name=l89 lab=u2}
C {lab_pin.sym} -200 250 0 1 {name=l90 lab=u3}
T {1.5 MOhm rppd stands in for the 0.6 V tap and the switch overdrive; rppd, not rhigh, whose 25 % spread and cold rise held the hold at 2.7 V} -180 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MU3 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l39 lab=u3}
C {lab_pin.sym} -20 220 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 20 250 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 20 220 0 1 {name=l42 lab=GND}
T {1 uA, so the stack carries current only while IBIAS flows} 60 210 0 0 0.25 0.25 {}
T {Hold, runs while hold is high} 900 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -20 0 0 {name=MH0 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -50 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} 880 -20 0 0 {name=l56 lab=h}
C {lab_pin.sym} 920 10 0 1 {name=l57 lab=h}
C {lab_pin.sym} 920 -20 0 1 {name=l58 lab=VIN}
T {wide, so the hold starts near 1.2 V} 960 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 220 0 0 {name=RH w=0.5e-6 l=184e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 190 0 1 {name=l63 lab=h}
C {lab_pin.sym} 900 250 0 1 {name=l64 lab=hs}
T {500 kOhm sets the hold current from the supply alone} 920 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 340 0 0 {name=MH2 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l65 lab=hn}
C {lab_pin.sym} 880 340 0 0 {name=l66 lab=hn}
C {lab_pin.sym} 920 370 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 920 340 0 1 {name=l68 lab=GND}
T {wide diode, low threshold} 960 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -20 0 0 {name=MH3 l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 1280 -20 0 0 {name=l70 lab=h}
C {lab_pin.sym} 1320 10 0 1 {name=l71 lab=VG}
C {lab_pin.sym} 1320 -20 0 1 {name=l72 lab=VIN}
T {20x the hold current pulls the pass gate to VIN} 1360 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MH4 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l73 lab=vcn}
C {lab_pin.sym} 1280 100 0 0 {name=l74 lab=hn}
C {lab_pin.sym} 1320 130 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 1320 100 0 1 {name=l76 lab=GND}
T {8x the hold current sinks the vcn branch, so the amplifier cannot pull the gate down while held} 1360 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=MH7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l139 lab=vcn}
C {lab_pin.sym} 1280 220 0 0 {name=l140 lab=hold}
C {lab_pin.sym} 1320 250 0 1 {name=l141 lab=GND}
C {lab_pin.sym} 1320 220 0 1 {name=l142 lab=GND}
T {gate on hold itself, so the NMOS cascodes are off from one threshold of VIN, before the trim switches close; MH4 waits for the hold branch, which needs two. 2/2 sinks the 1.25 uA vcn branch from 0.6 V of VIN and leaks nothing once hold is low} 1360 210 0 0 0.25 0.25 {}
T {Supply-derived reference, no bias needed} 0 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} -20 500 0 0 {name=l80 lab=a}
C {lab_pin.sym} 20 530 0 1 {name=l81 lab=a}
C {lab_pin.sym} 20 500 0 1 {name=l82 lab=VIN}
T {wide diode, low drop} 60 490 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RA w=0.5e-6 l=551e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 1 {name=l83 lab=a}
C {lab_pin.sym} 0 650 0 1 {name=l84 lab=an}
T {1.5 MOhm, so the reference spans only 3x where a MOS stack would span 14x} 20 610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l85 lab=an}
C {lab_pin.sym} -20 740 0 0 {name=l86 lab=an}
C {lab_pin.sym} 20 770 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 20 740 0 1 {name=l88 lab=GND}
T {diode for the MA3 mirror} 60 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MHS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l95 lab=hx}
C {lab_pin.sym} 880 100 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 920 130 0 1 {name=l97 lab=hn}
C {lab_pin.sym} 920 100 0 1 {name=l98 lab=GND}
T {switch, its source on the MH2 diode} 960 90 0 0 0.25 0.25 {}
T {Release comparator, hold is high until the stack carries half its current} 400 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -20 0 0 {name=MU7 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -50 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 1680 -20 0 0 {name=l100 lab=u1}
C {lab_pin.sym} 1720 10 0 1 {name=l101 lab=u8}
C {lab_pin.sym} 1720 -20 0 1 {name=l102 lab=VIN}
T {copies twice the stack current, matched area with MU1} 1760 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MU8 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l103 lab=u8}
C {lab_pin.sym} 1680 100 0 0 {name=l104 lab=u8}
C {lab_pin.sym} 1720 130 0 1 {name=l105 lab=GND}
C {lab_pin.sym} 1720 100 0 1 {name=l106 lab=GND}
T {diode for MU9, 16 um2 like MU9 for matching} 1760 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=MU9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 1 {name=l107 lab=hold}
C {lab_pin.sym} 1680 220 0 0 {name=l108 lab=u8}
C {lab_pin.sym} 1720 250 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 1720 220 0 1 {name=l110 lab=GND}
T {pulls hold down with the stack current} 1760 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -20 0 0 {name=MU10 l=3u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 1 {name=l111 lab=VIN}
C {lab_pin.sym} 2080 -20 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2120 10 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 2120 -20 0 1 {name=l114 lab=VIN}
T {0.5 uA from vbp, half the full stack current} 2160 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=MA4 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 2080 100 0 0 {name=l116 lab=a}
C {lab_pin.sym} 2120 130 0 1 {name=l117 lab=hold}
C {lab_pin.sym} 2120 100 0 1 {name=l118 lab=VIN}
T {a tenth of the reference, 0.07 to 0.21 uA, holds with IBIAS open} 2160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 220 0 0 {name=MH5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 2080 220 0 0 {name=l120 lab=h}
C {lab_pin.sym} 2120 250 0 1 {name=l121 lab=h5}
C {lab_pin.sym} 2120 220 0 1 {name=l122 lab=VIN}
T {1/20 of the hold current, for hysteresis} 2160 210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2500 100 0 0 {name=CH model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 70 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 2500 130 0 1 {name=l124 lab=hold}
T {starts hold at VIN while the supply ramps; 0.6 pF outweighs the displacement current of the stack mirrors} 2520 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 340 0 0 {name=MH6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l125 lab=h5}
C {lab_pin.sym} 2080 340 0 0 {name=l126 lab=an}
C {lab_pin.sym} 2120 370 0 1 {name=l127 lab=hold}
C {lab_pin.sym} 2120 340 0 1 {name=l128 lab=VIN}
T {cascode on an keeps MH5's drain a threshold above an, so h never sits 3.5 V above hold} 2160 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -10 0 0 {name=MHSC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -40 0 1 {name=l129 lab=hs}
C {lab_pin.sym} 880 -10 0 0 {name=l130 lab=VIN}
C {lab_pin.sym} 920 20 0 1 {name=l131 lab=hx}
C {lab_pin.sym} 920 -10 0 1 {name=l132 lab=GND}
T {cascode with its gate on VIN, so MHS's drain stays near VIN less a body-affected threshold when the hold is off and its gate-drain voltage stays under 3.3 V} 960 -20 0 0 0.25 0.25 {}
T {Wire loads} 2500 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2500 360 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 330 0 1 {name=l133 lab=hold}
C {lab_pin.sym} 2500 390 0 1 {name=l134 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2700 360 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 330 0 1 {name=l135 lab=h}
C {lab_pin.sym} 2700 390 0 1 {name=l136 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 2900 360 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 330 0 1 {name=l137 lab=hn}
C {lab_pin.sym} 2900 390 0 1 {name=l138 lab=GND}
