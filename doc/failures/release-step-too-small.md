# Transient stopped where the hold lets go

On a 1 ms supply ramp at the slow corner, 15 of 30 mismatch samples of benches/release.sp stopped with a step too small at node vref, at 0.2 us and at 1 us of largest step alike. The stop came just as the hold let go.

Cause: at release VG falls by 0.8 V within 0.1 us and VOUT rises to 1.2 V within 0.7 us, an edge far faster than the ramp. With steps of 0.2 us or more the integrator had to cut its step by many orders at once there. Waveforms of a run at 50 ns show a clean release with no ringing, so the circuit is not unstable.

Fix: benches/release.sp limits its steps to 50 ns, and all 30 samples ran. The powercycle testbench keeps 1 us for its 1 ms cycle, which runs without mismatch and passed at every corner in CI.
