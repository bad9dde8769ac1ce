# No operating point for the multiplexer path testbench

The first benches/mux_path.sp set each code by `alter` and ran `op` on the divider and the drawn multiplexer. At tt and 2.7 V the first operating point took 3 minutes and then failed, with gmin and source stepping and the transient fallback all exhausted.

Cause: the pin stages hold nodes that are driven only by currents of tens of nA (the current-starved first inverter and the clipped input), so Newton iteration from a cold start has almost no conductance to work with there. The trim and trim range testbenches meet the same problem on the whole macro.

Fix: the testbench powers up in a transient and reads each code at the end of its own 10 us window, pausing and resuming the transient as the trim range testbench does. That transient still stalled with a time step too small, at tt with 100 ns pin edges, and with 1 us edges (1 kOhm and 1 nF on each bit) at the slow or the fast corner, within a few us of a pin edge. The stalls moved from corner to corner as the largest step was held to 50 ns and to 20 ns, and came whether one pin or all five changed. Started with `uic` from 0 V, as the trim range testbench is, the transient ran at all three corners with 1 us edges and no step limit. The codes are read in the order 0 1 7 15 31 30 24 16, in which at most two pins change at once.
