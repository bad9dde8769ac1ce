* Quiescent current at light and full load
.param vdd=3.3

Vin vin 0 {vdd}
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice
* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo

* light load as a resistor, so the operating point converges, and the rest as a current
Rload vout 0 12k
Istep vout 0 pwl(0 0 40u 0 41u 9.9m)

.control
.include optran.inc
tran 20n 80u

* Figures
.include iq.meas
.endc
.end
