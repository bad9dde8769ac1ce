v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Miller capacitor and its series resistor} -400 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VG}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=GND}
T {Cc, 9 pF in two units} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=54.7e-6 l=54.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VG}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CC2 model=cap_cmim w=54.7e-6 l=54.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vz}
T {9 pF holds the crossover at 4.0 MHz at ff, -40 C and 0.1 mA, where the input pair's gm is highest,
and feeds most of a fast VOUT drop to the gate. Two units, because one of 77.4 um square would pass
the kit's largest MIM. The bottom plate, with the larger capacitance to the substrate, goes on vz,
so that VG sees only the top plate's capacitance} 180 -20 0 0 0.25 0.25 {}
T {Rz, 8 kOhm} 0 120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RZ w=1e-6 l=30.27e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l5 lab=vz}
C {lab_pin.sym} 0 250 0 1 {name=l6 lab=VOUT}
T {8 kOhm puts a left-half-plane zero near 2.2 MHz, which buys back the phase lost to the light-load
output pole. 30.27 um, not 30.5 um, because the bottom plate's 59 fF to the substrate on vz reads as
0.7% more Rz in the drawn network} 60 200 0 0 0.25 0.25 {}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSENSE}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=FB}
T {Cff, 1 pF} 400 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=FB}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=VSENSE}
T {1 pF across the upper part of the divider, seen through its 8.5 to 9.8 kOhm from FB, puts a zero
near 8 to 10 MHz, above the crossover, so FB leads VOUT through a fast load edge and the cold
light-load margin rises. At 3 to 5 pF the zero would sit on the crossover and cost margin.
The bottom plate goes on VSENSE, which the output holds, so FB sees only the top plate} 460 -20 0 0 0.25 0.25 {}
