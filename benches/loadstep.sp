* Load step 0.1 to 10 mA with 1 us edges
.param vdd=3.3 chost=0

Vin vin 0 {vdd}
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice
* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
* light load as a resistor, so the operating point converges, and the step as a current
Rload vout 0 12k
Istep vout 0 pwl(0 0 10u 0 11u 9.9m 40u 9.9m 41u 0)

* host rail capacitance beside the macro's own 100 pF
Chost vout 0 {chost+1e-18}

.control
.include optran.inc
tran 5n 60u

* Figures
.include loadstep.meas

* Write the output curve
wrdata loadstep.txt v(vout)
.endc
.end
