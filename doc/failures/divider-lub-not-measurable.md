# LU.b could not be measured on the divider

The first run of layout/rules.py on the drawn ldo_divider stopped with "ldo_divider has no N+ Activ outside NWell, so LU.b cannot be measured", so its rule rows could not be judged.

Cause: the divider holds only rppd units on field oxide and a P+ substrate ring. LU.b asks for a tie within 20 um of every N+ area outside a well, and this cell has none, so there is no distance to measure. The script refuses that case on purpose, because for a cell that should have transistors an empty N+ layer means a broken layout.

Fix: rules.py takes `--no-nplus` for a cell drawn without N+ Activ outside NWell. It then prints the N+ area (nplus_area_um2) in place of lub_distance_um, and signoff/ldo_divider.toml holds that area to zero, so the row fails as soon as an N+ area is drawn in the divider. The substrate ring is kept and tied to GND, because it is the rppd body terminal. tests/rules.test covers the option.
