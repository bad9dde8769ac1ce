* Quiescent current by branch at light and full load
.param vdd=3.3

Vin vin 0 {vdd}
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice

* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo

* loads as in iq.sp
Rload vout 0 12k
Istep vout 0 pwl(0 0 40u 0 41u 9.9m)

.control
* Save the supply, VOUT and the terminal currents on each branch's pins
* benches/iq_branches.tcl writes both branch files from the cells it runs on.
* The saves follow optran.inc, whose reset drops them.
.include optran.inc
save i(Vin) v(vout)
.include branch_saves.inc
tran 20n 80u

* Figures
.include iq.meas
.include branch_sums.inc
.include iq_branches.meas
.endc
.end
