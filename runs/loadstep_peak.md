# Attempts at the loadstep peak row

Row loadstep_peak: VOUT after the falling load edge (10 to 0.1 mA in 1 us) at most 1.32 V. Each kind of attempt has its own record:

| Record | Attempts | What changed |
|---|---|---|
| runs/loadstep_peak/miller_capacitor.md | 1, 2, 3, 6, 7 | Cc from 6 to 9 pF with Rz of 6 to 10 kOhm |
| runs/loadstep_peak/zero_resistor.md | 4 | Rz from 4 to 12 kOhm with Cc of 8 pF |
| runs/loadstep_peak/pass_width.md | 5 | pass device of 900 um in place of 1200 um |

The load mirror change that gave the undershoot its margin (runs/undershoot.md, attempt 1) was not aimed at this row. With it and with ldo_ea and ldo_bias extracted, the CI run of commit 8500e8d gave 1.329 V at the fast corner, and `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125` gave 1.346 V at ss, 2.7 V and 125 C.

The baseline of attempts 4 to 6, Cc 8 pF and Rz 6 kOhm at ss, 2.7 V, 125 C and 30 pF, gave 1.3425 V and 151.0 mV.

With the core extracted, `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125 --at chost=0` (a run of `make curves`) gave 1.348 V at ss, 2.7 V and 125 C, and `signoff sim signoff/ldo.toml loadstep --corner tt` gave 1.338 V in its run at 125 C. The row itself runs at each corner's own temperature, so its worst figure is the fast corner's.

Analysis (doc/failures/overshoot-peak-fast.md): the peak comes in the last 100 ns of the edge, where the pass device enters weak inversion and the gate must slew near 1.8 V/us. The amplifier's output current into Cc and the gate capacitance sets that slew, and every compensation that lowers the peak below 1.32 V costs the cold phase margin or the undershoot, both locked rows. More slew current from the amplifier costs quiescent current, which stands at 117.3 uA against 120 uA, so at most about 1.3 uA more could go to each output branch. A clamp from VOUT to ground that starts at 1.26 V would need a threshold that tracks the PMOS threshold over the corners (about 0.2 V of spread), and a replica to track it draws its own standing current from the same 2.7 uA. A pull-up on VG that acts only on a large error needs a comparator faster than the loop, with its own bias. None of these fits the quiescent-current limit, so the row stays unmet with its best figure and is marked out_of_reach in signoff/ldo.toml with the three records above.

With the gate overlap kept in every merged netlist and the feed-forward capacitor of 1 pF from VSENSE to FB (runs/undershoot.md), `signoff sim signoff/ldo.toml psrr loadstep mirrors loop iq model -j 5` gave a peak of 1.3288 V at the fast corner and 1.3449 V at ss, 2.7 V and 125 C (not a row setting). The same capacitor left the cold light-load phase margin at 63.5 degrees with 30 pF of host capacitance and the undershoot at 128.7 mV, so the trade that closed attempts 1 to 3 has moved: a smaller Cc could now spend that margin on the peak. That has not been tried, and the row stays listed with these records.
