* Power cycles with the reference and bias already present
.param vdd=3.3 ramp=100u flat=20u

* supply up in one ramp, held, then down in another
Vin vin 0 pwl(0 0 {ramp} {vdd} {ramp + flat} {vdd} {2 * ramp + flat} 0)
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
Rload vout 0 1.2k

.control
* Cycle the supply in 100 us
tran 20n 220u uic

* Cycle it again from rest in 1 ms
* Steps are limited to 1 us, which keeps this cycle near 10 s and its peak
* within 0.1 mV of a run at 0.2 us. The first cycle keeps its 20 ns steps,
* because at 0.5 us its release stopped on a step too small.
alterparam ramp=1m
alterparam flat=100u
reset
tran 20n 2.1m 0 1u uic

* Figures
.include powercycle.meas

* Write the curves of both cycles
wrdata powercycle_100u.txt tran1.v(vin) tran1.v(vout)
wrdata powercycle_1m.txt tran2.v(vin) tran2.v(vout)
.endc
.end
