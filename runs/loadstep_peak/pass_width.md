# Loadstep peak: narrower pass device

A narrower pass device has less gate capacitance, so the amplifier slews its gate faster, and it leaves weak inversion later in the falling edge. Run on the loadstep testbench on the schematic, a scratch copy of a `signoff sim` run folder with the pass device changed, at ss, 2.7 V, 125 C and 30 pF of host capacitance. The limit is 1.32 V.

| Attempt | What changed | Peak | Undershoot |
|---|---|---|---|
| 5 | pass device 900 um in place of 1200 um, Cc 8 pF, Rz 6 kOhm | 1.3492 V | 154.6 mV |

The peak rose by 6.7 mV against the 1200 um baseline (1.3425 V), because the narrower device needs more gate drive at 10 mA and its gate sits further from VIN before the edge, and the undershoot passed 150 mV. The pass device stayed at 1200 um.
