# Model missed the supply path into FB

The first model testbench put PSRR at 100 kHz 1.5 dB below the transistors at tt, and its records differed by up to 38 dB below 100 Hz at the slow corner. The model then had only the two supply paths that the plan named: the pass device's source and the amplifier's output through its PMOS load.

Cause: VIN also reaches FB through the trim multiplexer. The switch gates sit on the multiplexer's internal rail, which follows VIN through a pole near 40 kHz, and couple into FB through their channel capacitance (about 1 pF at low frequency at the slow corner). At DC, MFB in the amplifier pushes about 30 nA into FB through the selected switch path, whose resistance moves with VIN when the switch gate drive is small. At the slow corner this sets the low-frequency rejection at 70.8 dB on its own.

Fix: the block testbench drives VIN on the divider and multiplexer with FB loaded by the amplifier's input current, and the model has a conductance from VIN into FB and a capacitance into FB from a rail node that follows VIN through one pole. In the records the model and the transistors now agree within 0.6 dB from 10 Hz to 1 MHz (runs/model_records.md).
