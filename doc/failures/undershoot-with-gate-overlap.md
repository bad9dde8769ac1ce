# Undershoot with the gate's overlap kept

Once every merged netlist kept the model's gate overlap (`pre_layout=1`), the undershoot of the 0.1 to 10 mA load step at ss and 125 C was 153.32 mV, and 153.47 mV with 30 pF of host capacitance, against the 150 mV limit. The cold light-load phase margin fell to 54.3 degrees, and to 51.2 with 30 pF.

Cause: the pass device's overlap adds about 0.14 pF from VG to VOUT at the start of the edge, so a fast drop of VOUT pulls VG along further before the amplifier answers, and the loop then needs longer to turn the gate. The levers left in the design had little room: a narrower pass device and other values of Rz had already made the dip worse, more amplifier current cost the cold margin, and only 2.7 uA of the quiescent limit was free.

Fix: a feed-forward capacitor of 1 pF from VSENSE to FB, one cap_cmim unit of 26 um square in ldo_miller with its bottom plate on VSENSE. With the string's Thevenin resistance and the multiplexer's path it puts a zero near 8 to 10 MHz, above the crossover, so FB follows a fast drop of VOUT without the divider's delay. The undershoot fell to 129.60 mV, 131.19 mV with 30 pF, the cold margin rose to 67.3 and 62.1 degrees, and the least mirror headroom at ss and 125 C rose from 0.51 to 2.15 mV. The attempts and their commands are in runs/undershoot.md.
