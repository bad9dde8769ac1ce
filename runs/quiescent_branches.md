# Quiescent current by branch

The macro draws its quiescent current through five branches: the amplifier (ldo_ea), the bias (ldo_bias, with the 5 uA that it sinks at IBIAS), the start-up hold (ldo_hold), the trim multiplexer (ldo_trim_mux) and the feedback divider (ldo_divider, fed from VSENSE). Row quiescent_current takes only their total, from benches/iq.sp and benches/iq.meas: the input current less the load current, averaged over a settled transient.

The table comes from `make iq-branches` on commit b1508f0, at tt (3.3 V, 25 C), with the seven drawn leaves extracted (capacitance only, the pass device, amplifier, bias and multiplexer merged with `pre_layout=1`, the divider's body couplings split onto its terminals) and ldo_hold a schematic, as signoff/ldo.toml simulates them. The target runs `signoff sim signoff/ldo.toml iq --corner tt` and then benches/iq_branches.sp by hand with ngspice on that run's header, models and cells, because signoff runs no deck that no row uses.

| Branch | Pins | 0.1 mA load | 10 mA load |
|---|---|---|---|
| ldo_ea | VIN | 61.915 uA | 61.899 uA |
| ldo_bias | VIN and IBIAS | 10.488 uA | 10.488 uA |
| ldo_hold | VIN | 4.263 uA | 4.264 uA |
| ldo_trim_mux | VIN and TRIM4 | 0.197 uA | 0.197 uA |
| ldo_divider | VSENSE | 40.428 uA | 40.424 uA |
| Sum | | 117.2919 uA | 117.2724 uA |
| Total (iq.meas arithmetic) | | 117.2923 uA | 117.2728 uA |
| Residue | | 0.44 nA | 0.41 nA |

The same signoff run gave 117.2923 and 117.27 uA for the row. The residue is the gate and body leakage of the pass device, the 1 TOhm shunts of the spice options and the capacitors' currents, and it stays below 1 nA at both loads.

Each branch is the sum of the terminal currents of the cell's own devices on its pins, which ngspice saves for the kit's OSDI models (for example `@n.xdut.xea.x0.nsg13_hv_pmos[ise]`), so no source is inserted between the blocks. benches/iq_branches.tcl reads the run's cells.spice, finds every device on a branch's pins and writes the save and sum lines, and it fails on a device whose current it cannot read. PSP reports ide and ise for the terminals that act as drain and source, with the sign of an NMOS, so each is taken with the device's sdint and the sign of its type. The capacitors on the pins are left out, because they draw no current once the macro has settled.

The bias branch holds the 5 uA from the bench's IBIAS source. The multiplexer's TRIM4 is tied to VIN through the bench's 1 kOhm for code 16, so its current is counted with the multiplexer's. The divider's current comes from VOUT through the pass device, so the pass device itself appears in no row of the table. benches/iq_branches.meas holds the arithmetic, which tests/iq_branches.test checks on ideal branches. The deck reads the netlists as they are built, so `make iq-branches` gives the figures again after a change.
