# No LU.b figure for the pass device

The first `signoff run signoff/ldo_pass.toml` ended SIGNOFF FAIL because the rules testbench gave no figure. layout/rules.py stopped with "ldo_pass has no N+ Activ outside NWell, so LU.b cannot be measured", and because it stopped before the wide-metal count, row pass_wide_metal had no figure either.

Cause: ldo_pass holds only the sg13_hv_pmos fingers and their ntap ring, all inside one NWell. The cell has no N+ area outside a well, so LU.b has nothing to hold, and the script refuses to print a distance for an empty set. The ptap ring outside the well is drawn all the same, for the parasitic PNP of the drain (VOUT above VIN at power-down) and for the neighbours that the macro places beside the cell.

Fix: the rules testbench runs with `--no-nplus`, which prints the N+ area outside NWell in place of the distance and still counts the wide-metal pairs. Row pass_lub_nplus holds that area to 0 um², so the row fails as soon as N+ is drawn outside the well and an LU.b distance is needed. The divider met the same case first (divider-lub-not-measurable.md).
