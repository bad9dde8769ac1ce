* Hold release on a slow supply ramp
.param vdd=3.3

* supply up in 1 ms with the reference and bias present
Vin vin 0 pwl(0 0 1m {vdd})
.include pins.inc

.include ../spice/ldo.spice
Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
Rload vout 0 1.2k

.control
* Steps are limited to 50 ns, because VG falls by 0.8 V within 0.1 us as the
* hold lets go, and at 0.2 us half of the mismatch samples at the slow corner
* stopped there on a step too small.
tran 20n 1.1m 0 50n uic

* Figures
.include release.meas
.endc
.end
