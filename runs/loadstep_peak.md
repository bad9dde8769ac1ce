# Attempts at the loadstep peak row

Row loadstep_peak: VOUT after the falling load edge (10 to 0.1 mA in 1 us) at most 1.32 V. Every figure here comes from the loadstep testbench on the schematic; scratch runs were made on a copy of the run folder that `signoff sim` writes, with one device changed.

| Attempt | What changed | Run | Peak | Cost |
|---|---|---|---|---|
| 1 | Cc 6 pF, Rz 8 kOhm | scratch, tt, 125 C, 40 uA tail | 1.3225 V | phase margin 39.4 deg at tt, -40 C, 0.1 mA |
| 2 | Cc 7 pF, Rz 7 kOhm | scratch, tt, 125 C | 1.3284 V | phase margin 48.5 deg at tt, -40 C, 0.1 mA |
| 3 | Cc 8 pF, Rz 6 kOhm | scratch, tt, 125 C | 1.3364 V | (taken for the phase margin) |
| 3 | the same | signoff sim loadstep --corner fast, commit 88d0b96 | 1.328 V at ff, 125 C | |
| 4 | Rz 4, 8, 10 or 12 kOhm with Cc 8 pF | scratch, ss, 2.7 V, 125 C, 30 pF host | 1.3459, 1.3395, 1.3369, 1.3347 V | undershoot 156.0, 149.6, 149.9, 151.0 mV |
| 5 | pass device 900 um in place of 1200 um | scratch, ss, 2.7 V, 125 C, 30 pF host | 1.3492 V | undershoot 154.6 mV |
| 6 | Cc 7 pF with Rz 7 or 10 kOhm | scratch, ss, 2.7 V, 125 C, 30 pF host | 1.3339, 1.3303 V | undershoot 151.1, 150.7 mV |
| 7 | Cc 9 pF, Rz 8 kOhm (taken) | signoff sim loadstep --corner slow and fast, this commit's schematic | 1.3314 V at ff, 125 C; 1.3498 V at ss, 2.7 V, 125 C | none: phase margin 56.1 deg at ff, -40 C, 0.1 mA |

The load mirror change that gave the undershoot its margin (runs/undershoot.md, attempt 1) was not aimed at this row. With it and with ldo_ea and ldo_bias extracted, the CI run of commit 8500e8d gave 1.329 V at the fast corner, and `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125` gave 1.346 V at ss, 2.7 V and 125 C.

The baseline of attempts 4 to 6, Cc 8 pF and Rz 6 kOhm at ss, 2.7 V, 125 C and 30 pF, gave 1.3425 V and 151.0 mV.

With the core extracted, `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125 --at chost=0` (a run of `make curves`) gave 1.348 V at ss, 2.7 V and 125 C, and `signoff sim signoff/ldo.toml loadstep --corner tt` gave 1.338 V in its run at 125 C. The row itself runs at each corner's own temperature, so its worst figure is the fast corner's.

Analysis (doc/failures/overshoot-peak-fast.md): the peak comes in the last 100 ns of the edge, where the pass device enters weak inversion and the gate must slew near 1.8 V/us. The amplifier's output current into Cc and the gate capacitance sets that slew, and every compensation that lowers the peak below 1.32 V costs the cold phase margin or the undershoot, both locked rows. More slew current from the amplifier costs quiescent current, which stands at 117.3 uA against 120 uA, so at most about 1.3 uA more could go to each output branch. A clamp from VOUT to ground that starts at 1.26 V would need a threshold that tracks the PMOS threshold over the corners (about 0.2 V of spread), and a replica to track it draws its own standing current from the same 2.7 uA. A pull-up on VG that acts only on a large error needs a comparator faster than the loop, with its own bias. None of these fits the quiescent-current limit, so the row stays unmet with its best figure and is marked out_of_reach in signoff/ldo.toml with this record.
