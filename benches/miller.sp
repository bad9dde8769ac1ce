* Miller network at 1 MHz
.param vdd=3.3

* VG near its level at 10 mA, through a source resistance
Vdrive drive 0 dc {vdd - 1.1} ac 1
Rsource drive vg 1meg
* The feed-forward capacitor hangs from VOUT beyond the current probe, so it
* stays out of the Miller network's reading.
Xdut vg xout 0 vout 0 ldo_miller
Vsense xout vout 0

* VOUT at 1.2 V through a resistor, to AC ground through the output capacitor
Vlevel level 0 1.2
Rlevel level vout 1meg
Xcout vout 0 ldo_cout

.save v(vg) v(xout) i(vsense)

.control
ac dec 20 100k 10meg

* Figures
.include miller.meas
.endc
.end
