# Trim run stopped when Newton failed from the guesses

In the first clean-clone CI run with the trim testbench starting from an operating point, one of its 108 runs stopped: at the slow corner, mismatch sample 4, held at 3.6 V and -40 C, the start of the hold ended with "Transient op failed, timestep too small" at node vref. Rows output_accuracy_mismatch and pretrim_error were then not measured, and signoff/ldo.toml ended SIGNOFF FAIL.

Cause: Newton did not converge from the guesses of benches/nodeset.inc at that corner and sample, gmin and source stepping failed as they do on the whole macro, and ngspice then took its own transient operating point with its default steps, which stopped at once. The other testbenches set the ramp of benches/optran.inc (10 ns steps, every source ramped over 20 us and settled for 20 us more) and so never met ngspice's default.

Fix: benches/trim.tcl sets the same `optran 1 0 0 10n 40u 20u` after each reset, so Newton still starts from the guesses and the ramp that served every testbench before is the fallback. The four samples at slow, 3.6 V and -40 C then ran (`signoff sim signoff/ldo.toml trim --corner slow --samples 4 --at vdd=3.6 --at temp=-40 -j 4`), sample 4 through the ramp (1.200134 and 1.199940 V at 0.1 and 10 mA) and the others from Newton.
