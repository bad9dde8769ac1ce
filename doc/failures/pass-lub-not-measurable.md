# No LU.b figure for the pass device

`signoff run signoff/ldo_pass.toml` ends SIGNOFF FAIL because the rules testbench gives no figure. layout/rules.py stops with "ldo_pass has no N+ Activ outside NWell, so LU.b cannot be measured", and because it stops before the wide-metal count, row pass_wide_metal has no figure either.

Cause: ldo_pass holds only the sg13_hv_pmos fingers and their ntap ring, all inside one NWell. The cell has no N+ area outside a well, so LU.b has nothing to hold, and the script refuses to print a distance for an empty set rather than a zero. The ptap ring outside the well is drawn all the same, for the parasitic PNP of the drain (VOUT above VIN at power-down) and for the neighbours that the macro places beside the cell.

Counted with the script's own wide-metal function on build/gds/ldo_pass.gds, the cell has no wide-metal violation (0 pairs).

Fix: none in the layout, because N+ added only to be measured would be a design made to suit a check. The rows need either a pending entry, or a rules script that reports the wide-metal count when LU.b has nothing to measure and says so plainly.
