# Transients stopped once the divider and multiplexer were extracted

The first whole run of signoff/ldo.toml with every drawn leaf extracted stopped nine runs on "Timestep too small" at the nodes vref or vin: the trim search of sample 8 at tt (all four of its supply and temperature settings, at code 15), the powercycle testbench at slow, and the trimpins testbench at tt and slow. The run used Magic's netlist of the divider and the merged netlist of the multiplexer. With Magic's netlist of the multiplexer instead, the same trimpins and powercycle runs passed but the trim search at tt, -40 C and 2.7 V stopped at code 20, so the failures moved with any change of the netlist.

Cause: Magic extracts each rppd body of the divider as a net of its own that only capacitors reach, 260 floating nets coupled to the taps by 1607 capacitors, each held to ground only by the 1 TOhm of rshunt. Those nets are part of the matrix at every time step and take the time-step control to its limit where the trim pins or the supply move.

Fix: layout/ground_couplings.tcl moves every capacitor of the divider's extraction to ground on its own nets, so each tap keeps its whole capacitance and the floating nets no longer touch the taps. The taps are held by the string at 7.5 kOhm or less, so the couplings acted only above 1 GHz. With that netlist (build/extracted/ldo_divider_grounded.spice) every run above passed, and the divider's own configuration still signs off on Magic's netlist.

Later, the grounded netlist gave way to build/extracted/ldo_divider_split.spice from layout/split_couplings.tcl, which moves each body's capacitors onto its own resistor's two terminals instead of to ground. It leaves no floating net either, and the trimpins, powercycle and trim testbenches ran on it at every corner.
