* Miller network at 1 MHz
.param vdd=3.3

* VG near its level at 10 mA, through the amplifier's output resistance
Vdrive drive 0 dc {vdd - 1.1} ac 1
Rsource drive vg 1meg
Xdut vg xout 0 ldo_miller
Vsense xout vout 0

* VOUT at 1.2 V through a resistor, to AC ground through the output capacitor
Vlevel level 0 1.2
Rlevel level vout 1meg
XCout1 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout2 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout3 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout4 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout5 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout6 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout7 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout8 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout9 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout10 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout11 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout12 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout13 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout14 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout15 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout16 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1

.save v(vg) v(xout) i(vsense)

.control
ac dec 20 100k 10meg

* Figures
.include miller.meas
.endc
.end
