* Slow power cycle with the reference and bias already present
.param vdd=3.3

* supply up in 100 us, held, then down in 100 us
Vin vin 0 pwl(0 0 100u {vdd} 120u {vdd} 220u 0)
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
Rload vout 0 1.2k

.control
tran 20n 220u uic

* Figures
.include powercycle.meas
.endc
.end
