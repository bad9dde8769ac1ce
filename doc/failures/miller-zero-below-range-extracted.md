# Miller zero below its design range once drawn

The first drawn ldo_miller read its zero 0.7 to 0.8% below the schematic's at every corner: 1.856 MHz at slow against 1.8685 MHz, 2.222 MHz at tt against 2.2385 MHz and 2.6836 MHz at fast against 2.7059 MHz (`signoff sim signoff/ldo_miller.toml miller --corner CORNER`, with and without `--schematic`). Held to the schematic's range of 1.8685 to 2.7059 MHz, the slow corner missed.

Cause: the MIM's bottom plate on Metal5 has 59 fF to the substrate in the extraction, which the kit's cap_cmim model does not carry. It sits on vz, between Cc and Rz, where it was put so that VG sees only the top plate's 16 fF. Part of the current at vz flows into it, so the series impedance from VG to VOUT reads Rz higher by that capacitance over Cc (0.66%). Cc reads 0.08% higher from the strap's own capacitance.

Fix: the plate stays on vz, because on VG it would load the amplifier's output with about four times the capacitance. Rz is shortened from 30.5 to 30.27 um in the schematic and the layout, which raises the zero by 0.76% and puts the drawn network's zero back inside the range that the loop rows were signed off with. The range is not changed.
