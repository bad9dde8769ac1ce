* Output capacitance at 1 MHz
.param vdd=3.3

* VOUT level through a source resistance
Vdrive drive 0 dc 1.2 ac 1
Rsource drive vout 100
Vsense vout vcell 0
Xdut vcell 0 ldo_cout

.save v(vcell) i(vsense)

.control
ac dec 20 100k 10meg

* Figure
.include cout.meas
.endc
.end
