# Loadstep peak: smaller Miller capacitor

A smaller Cc raises the amplifier's integrator speed gm/Cc, so the gate slews faster after the falling load edge and the peak falls. Every figure comes from the loadstep testbench on the schematic (scratch runs on a copy of the run folder that `signoff sim` writes, with one device changed) unless the run says otherwise. The limit is 1.32 V.

| Attempt | What changed | Run | Peak | Cost |
|---|---|---|---|---|
| 1 | Cc 6 pF, Rz 8 kOhm | scratch, tt, 125 C, 40 uA tail | 1.3225 V | phase margin 39.4 deg at tt, -40 C, 0.1 mA |
| 2 | Cc 7 pF, Rz 7 kOhm | scratch, tt, 125 C | 1.3284 V | phase margin 48.5 deg at tt, -40 C, 0.1 mA |
| 3 | Cc 8 pF, Rz 6 kOhm | scratch, tt, 125 C | 1.3364 V | (taken for the phase margin) |
| 3 | the same | signoff sim loadstep --corner fast, commit 88d0b96 | 1.328 V at ff, 125 C | |
| 6 | Cc 7 pF with Rz 7 or 10 kOhm | scratch, ss, 2.7 V, 125 C, 30 pF host | 1.3339, 1.3303 V | undershoot 151.1, 150.7 mV |
| 7 | Cc 9 pF, Rz 8 kOhm (taken) | signoff sim loadstep --corner slow and fast, schematic | 1.3314 V at ff, 125 C; 1.3498 V at ss, 2.7 V, 125 C | none: phase margin 56.1 deg at ff, -40 C, 0.1 mA |

Even 6 pF, which leaves 39.4 deg of phase margin cold, misses the limit at tt and 125 C. With 30 pF of host capacitance a smaller Cc also pushes the undershoot over 150 mV. Cc of 9 pF was kept for the phase margin and the undershoot, both locked rows.
