# Margin on the undershoot row

Rows undershoot and undershoot_host: VOUT below its settled value for a 0.1 to 10 mA load step with 1 us edges, at most 150 mV, at every corner and at -40 C and 125 C. Before this work the worst figures were 148.3 mV at ss, 125 C and 148.9 mV with 30 pF of host capacitance, both on the schematic with estimated wire loads. The dip comes 80 to 90 ns into the edge, before the loop has responded, so the capacitance on VG and on the amplifier's inner nodes sets it.

Every figure below comes from `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125` on the schematic, run in a copy of the tree that held the change.

| Attempt | What changed | Undershoot | With 30 pF host | Other rows from the same copy |
|---|---|---|---|---|
| 0 | none: bias diodes at 50 um² and Cc as two MIM units | 148.2 mV | 148.9 mV | mirror margin through the step -4.4 mV at fast |
| 1 | load mirror ML1, ML2 from 150/3 um to 150/1.5 um, load cascodes MLC1, MLC2 from 40 to 80 um, tail cascode MTC from 120 to 300 um, vcp diode MB6 9.1/5.7 um (taken) | 140.5 mV | 140.8 mV | phase margin 60.4 deg at ff, -40 C, 0.1 mA (was 56.1), PSRR 25.1 dB at 100 kHz, ss, 125 C, mirror margin 16.6 mV at fast |

Attempt 1 came from the mirror headroom work. Halving the length of the load mirror halves the gate capacitance on d1, so the mirror's pole and zero move from about 12 and 24 MHz to twice that, and the output branch follows a fast FB move sooner. The 9.5 mV it gives is the margin that the drawn core must keep; the extracted figures are in the README's results table.

## With the gate's overlap kept

Once every merged netlist kept the kit's pre-layout overlap capacitance (`pre_layout=1`, see runs/extraction.md and doc/failures/extracted-rows-without-gate-overlap.md), the undershoot at ss and 125 C rose to 153.3 mV. The attempts below were each run on a copy of the tree that held the change, with every drawn leaf extracted, the MOS leaves on their merged netlists and ldo_hold a schematic. Each figure is taken at the setting where the row was worst in the last CI table, with these commands:

| Row | Command |
|---|---|
| undershoot | `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125 --at chost=0 -j 1` |
| undershoot_host | `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125 --at chost=30p -j 1` |
| loadstep_peak | `signoff sim signoff/ldo.toml loadstep --corner fast --at temp=125 --at chost=0 -j 1` |
| phase_margin | `signoff sim signoff/ldo.toml loop --corner fast --at temp=-40 --at iload=1e-4 --at chost=0 -j 1` |
| phase_margin_host | `signoff sim signoff/ldo.toml loop --corner fast --at temp=-40 --at iload=1e-4 --at chost=30p -j 1` |
| psrr_100k | `signoff sim signoff/ldo.toml psrr --corner slow --at temp=125 --at iload=1e-2 -j 1` |
| mirror_margin_hot | `signoff sim signoff/ldo.toml mirrors --corner slow --at temp=125 -j 2` (8 samples) |
| quiescent_current | `signoff sim signoff/ldo.toml iq --corner tt -j 1` |

| Attempt | Change | undershoot | undershoot_host | loadstep_peak | phase_margin | phase_margin_host | psrr_100k | mirror_margin_hot | quiescent_current |
|---|---|---|---|---|---|---|---|---|---|
| 0 | `pre_layout=1` in the merged ldo_pass, ldo_ea, ldo_trim_mux and ldo_bias, nothing else (a tree with no commit of its own, because the switch lands with attempt 1) | 153.32 mV | 153.47 mV | 1.3336 V | 54.32 deg | 51.25 deg | 25.03 dB | 0.51 mV (sample 4) | 117.29 uA |
| 1 | Cff of 1 pF (one cap_cmim of 26 um square) from VSENSE to FB in ldo_miller, bottom plate on VSENSE (taken) | 129.60 mV | 131.19 mV | 1.3296 V | 67.26 deg | 62.07 deg | 25.03 dB | 2.15 mV (sample 4) | 117.29 uA |

In both attempts the least mirror headroom at ss and 125 C is on the load mirror's output device ML2 in every sample.

Attempt 1 is the feed-forward capacitor that the divider's floating resistor bodies had made by accident, drawn on purpose. FB sees the selected tap through 8.5 to 9.8 kOhm, the string's Thevenin resistance and the multiplexer's path, so 1 pF puts a zero near 8 to 10 MHz and a pole near 13 to 15 MHz, above the crossover of 3.4 to 4 MHz. FB then follows a fast drop of VOUT without the divider's delay, and the dip was 23.7 mV shallower, far more than the 5 to 10 mV that the design review had estimated from its phase lead alone. The same capacitor added 13 degrees of cold light-load margin, 11 with 30 pF, and the least mirror headroom at ss and 125 C rose from 0.51 to 2.15 mV. It has no DC path, so trim, accuracy and the quiescent current cannot see it, and the 100 kHz PSRR did not move. A larger capacitor was not tried: at 3 to 5 pF its zero reaches the crossover, where it raises the loop gain near 3 MHz and costs cold margin.

The committed tree joined attempt 1 with the divider's couplings split onto its resistors' terminals (runs/extraction.md) and with operating points started from guesses (runs/operating_point.md). Its clean-clone CI run (commit defdca6) gave undershoot 127.06 mV and undershoot_host 128.66 mV, both at slow and 125 C, loadstep_peak 1.3288 V at fast, phase_margin 68.47 deg at fast, -40 C and 0.1 mA, phase_margin_host 63.55 deg at fast and -40 C, psrr_100k 25.027 dB at slow and 125 C, mirror_margin_hot 1.99 mV (sample 4) and quiescent_current 117.29 uA. The pre-trim error with mismatch was 0.25 % at most, well inside the trim range.
