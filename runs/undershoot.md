# Margin on the undershoot row

Rows undershoot and undershoot_host: VOUT below its settled value for a 0.1 to 10 mA load step with 1 us edges, at most 150 mV, at every corner and at -40 C and 125 C. Before this work the worst figures were 148.3 mV at ss, 125 C and 148.9 mV with 30 pF of host capacitance, both on the schematic with estimated wire loads. The dip comes 80 to 90 ns into the edge, before the loop has responded, so the capacitance on VG and on the amplifier's inner nodes sets it.

Every figure below comes from `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125` on the schematic, run in a copy of the tree that held the change.

| Attempt | What changed | Undershoot | With 30 pF host | Other rows from the same copy |
|---|---|---|---|---|
| 0 | none: bias diodes at 50 um² and Cc as two MIM units | 148.2 mV | 148.9 mV | mirror margin through the step -4.4 mV at fast |
| 1 | load mirror ML1, ML2 from 150/3 um to 150/1.5 um, load cascodes MLC1, MLC2 from 40 to 80 um, tail cascode MTC from 120 to 300 um, vcp diode MB6 9.1/5.7 um (taken) | 140.5 mV | 140.8 mV | phase margin 60.4 deg at ff, -40 C, 0.1 mA (was 56.1), PSRR 25.1 dB at 100 kHz, ss, 125 C, mirror margin 16.6 mV at fast |

Attempt 1 came from the mirror headroom work. Halving the length of the load mirror halves the gate capacitance on d1, so the mirror's pole and zero move from about 12 and 24 MHz to twice that, and the output branch follows a fast FB move sooner. The 9.5 mV it gives is the margin that the drawn core must keep; the extracted figures are in the README's results table.
