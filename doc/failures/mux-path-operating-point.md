# No operating point for the multiplexer path testbench

The first benches/mux_path.sp set each code by `alter` and ran `op` on the divider and the drawn multiplexer. At tt and 2.7 V the first operating point took 3 minutes and then failed, with gmin and source stepping and the transient fallback all exhausted.

Cause: the pin stages hold nodes that are driven only by currents of tens of nA (the current-starved first inverter and the clipped input), so Newton iteration from a cold start has almost no conductance to work with there. The trim and trim range testbenches meet the same problem on the whole macro.

Fix: the testbench powers up in a transient and reads each code at the end of its own 10 us window, pausing and resuming the transient as the trim range testbench does. Two more changes were needed before it ran at every corner. A 100 ns pin edge stalled the transient with a time step too small at tt, and a 1 us edge (1 kOhm and 1 nF on each bit) still stalled it at the slow corner 0.3 us into an edge, once where all five pins changed and, with the codes reordered, once where only TRIM4 changed. Steps held to 50 ns cured that in a rerun of the failing run folder. The codes are still read in the order 0 1 7 15 31 30 24 16, in which at most two pins change at once.
