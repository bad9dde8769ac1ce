# Block testbench without an operating point at -40 C

At slow and at tt, both at -40 C, the block testbench of the model stopped. With VG and FB held by sources, direct Newton, gmin and source stepping all failed on the amplifier and its bias, and the default transient operating point stopped on a step too small.

Cause: the bias network starts from IBIAS through 10 MOhm, and the start-up hold and the cascode generators need their currents to build up in order, which Newton from zero does not find when cold.

Fix: the block testbench tries direct Newton first and falls back on a 60 us transient with the sources ramped over 20 us in 10 ns steps, the same ramp as the whole macro's. Its node voltages are then kept as nodesets, so each AC run starts from them.
