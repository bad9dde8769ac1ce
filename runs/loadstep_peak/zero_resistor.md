# Loadstep peak: Miller zero resistor

A larger Rz in series with Cc lets VOUT reach the gate faster through the resistor before Cc charges, which should speed the gate's first response to the falling edge. Runs on the loadstep testbench on the schematic, scratch copies of a `signoff sim` run folder with one device changed, at ss, 2.7 V, 125 C and 30 pF of host capacitance. The limit is 1.32 V, and the baseline (Cc 8 pF, Rz 6 kOhm) gave 1.3425 V and 151.0 mV of undershoot.

| Attempt | What changed | Peak | Undershoot |
|---|---|---|---|
| 4 | Rz 4 kOhm, Cc 8 pF | 1.3459 V | 156.0 mV |
| 4 | Rz 8 kOhm, Cc 8 pF | 1.3395 V | 149.6 mV |
| 4 | Rz 10 kOhm, Cc 8 pF | 1.3369 V | 149.9 mV |
| 4 | Rz 12 kOhm, Cc 8 pF | 1.3347 V | 151.0 mV |

The peak falls by about 1.5 mV a kOhm and flattens, still 15 mV above the limit at 12 kOhm, where the undershoot passes 150 mV. Rz of 8 kOhm was kept.
