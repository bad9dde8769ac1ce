# TRIM4 input gate above 3.3 V when cold

At ff, 3.6 V and -40 C with TRIM4 high, node clip4 (source of MN_IN4, gate of MN_A4) sits above the internal rail less a threshold, where MN_IN4 is off. Only leakage holds it. A scratch transient of the input stage alone, its rail held at the macro's 2.93 V and without ngspice's shunt, climbs from 2.2 V to 3.34 V at 10 s and settles at 3.377 V, above the 3.3 V rating. At 125 C the stage sits at 2.76 V, because the junction leakage is larger.

Cause: MN_IN4's subthreshold current charges the node, and when cold the junction leakage that discharges it is too small. The testbenches did not show it: the gates testbench (80 us) and the trim-pins testbench (175 us) are far too short, and their operating points, with the configuration's 1 TOhm shunt from every node to ground, put the node near 2.2 V. The gates testbench at fast and -40 C reports 2.93 V.

Fix: none yet. The datasheet narrows its gate-rating statement to 125 C and states the cold case, and the item stands in signoff/pending.
