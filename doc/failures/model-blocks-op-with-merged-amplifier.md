# Model block testbench without an operating point at slow, -40 C, 3.6 V

Once signoff/ldo.toml simulated the amplifier on its merged extraction, the model testbench stopped at slow, -40 C and 3.6 V, where its block testbench's operating-point ramp (optran in 10 ns steps) ended on "Transient op failed, timestep too small". The same deck found its operating point with steps of 2, 5 and 20 ns.

Cause: the ramp of the amplifier with its bias and hold is stiff when cold, and which step size reaches the end depends on small changes of the netlist.

Fix: the block testbench tries the ramp in 10 ns steps, then in 5 ns and 20 ns steps, and stops only if all three fail. Each attempt is said in the testbench's log.
