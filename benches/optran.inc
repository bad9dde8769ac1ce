* Operating point of the whole macro, included in the control block of each
* testbench that needs one, with benches/nodeset.inc in its netlist

* set the guesses to the run's temperature
* The reset drops every save and alter of the control block before it, so a
* testbench issues those after this include.
alterparam optemp = $temp
reset

* Newton from the guesses, then the optran ramp where it fails
* Direct Newton, gmin and source stepping from 0 V fail on the whole macro at
* several corners, so ngspice skips gmin and source stepping and ramps every
* voltage source over 20 us and settles for 20 us more when Newton fails.
* Steps of 10 ns: with 20 ns the ramp stopped on NaN at tt and -40 C in the
* loop and loadstep testbenches. ngspice prints "Transient op started" when
* it takes the ramp, and signoff notes it.
optran 1 0 0 10n 40u 20u
