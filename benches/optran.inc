* Operating point of the whole macro, included in the control block of each
* testbench that needs one. Direct Newton, gmin and source stepping fail on
* the whole macro at several corners, so optran ramps every voltage source
* over 20 us and settles for 20 us more. Steps of 10 ns: with 20 ns the ramp
* stopped on NaN at tt and -40 C in the loop and loadstep testbenches, where
* an ordinary transient of the same ramp ran through. VOUT moves less than
* 30 uV between 40 and 60 us at tt and slow, at 0.1 and 10 mA.
optran 0 0 0 10n 40u 20u
