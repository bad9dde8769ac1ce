* Supply rejection at 10 mA
.param vdd=3.3 iload=10m

Vin vin 0 dc {vdd} ac 1
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice
* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
* Load the output with a resistor, because an ideal current sink stalls the operating point at 10 mA
Rload vout 0 {1.2/iload}

.control
.include optran.inc
ac dec 20 100 10meg

* Figures
.include psrr.meas

* Write the rejection curve
wrdata psrr.txt rejection
.endc
.end
