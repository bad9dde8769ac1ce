# Extracted rows without the gate's overlap capacitance

With every drawn leaf extracted, the undershoot at ss and 125 C was 135.05 mV, 14 mV better than the same leaves gave before they were drawn. Extraction should have made the row worse, because it adds wiring capacitance and removes nothing.

Cause: signoff simulates every MOS that Magic extracts with the kit's `pre_layout=0`, and the merged netlists kept that switch. It takes the model's own estimate of the gate's overlap and fringe capacitance out (lov of sg13_hv_pmos falls from 34.7 to 10.7 nm), on the assumption that the extraction adds the gate-to-contact capacitance back. Magic's extraction of this kit adds almost none of it: the merged pass device carries 48.7 fF of wiring from VG to VOUT, where the switch removes 141 fF of gate-drain capacitance at VG = 2.9 V and 0.75 pF at VG = 0.4 V. The Miller path through the pass device's own overlap was therefore missing, and VG followed a fast VOUT drop further.

Fix: layout/merge_fingers.tcl writes `pre_layout=1` on every MOS of every merged netlist (tests/merge.test checks it), and every leaf with MOS devices, ldo_bias included, is simulated on such a netlist in signoff/ldo.toml and in its own configuration. That counts the poly-to-Metal1 fringe twice, a small excess on the safe side. The undershoot at ss and 125 C then rose to 153.3 mV, above the 150 mV limit, and was brought back by design (see the note "Undershoot with the gate's overlap kept").
