# Load mirror out of saturation on the falling edge

With the saturation voltage taken point by point through the load step, the mirrors testbench gave -4.4 mV on ML2, -2.5 mV on MLC2 and -1.1 mV on ML1 at the fast corner. The earlier figure of 7.7 mV had used the saturation voltages of the light-load operating point. On the falling edge the load devices carry up to 15 uA while VG rises to VIN less 0.36 V, so their saturation voltage grows from 0.170 V to 0.189 V just as their drain-source voltage is smallest.

Cause: the load stack had only about 20 mV of room above the two saturation voltages at ff, 125 C, and the sizes were balanced against a saturation voltage that does not hold during the edge.

Fix: the load mirror became 150/1.5 um (W/L 100, deeper in weak inversion) and the load cascodes 80/0.5 um, which frees about 36 mV. MB6 moved vcp up to split it evenly, and the tail cascode MTC grew to 300 um so that ts keeps the tail device MT 40 mV above saturation under the higher vcp. The mirrors testbench now gives 16.6 mV at fast (MLC2), 32.9 mV at tt and 36.6 mV at slow on the schematic.
