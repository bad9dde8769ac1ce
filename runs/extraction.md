# Rows moved by each extracted leaf

The leaves are extracted into signoff/ldo.toml one at a time, and after each the rows that the leaf can move are run at their worst setting of the last CI table. The starting point is the CI run of commit 816fa87, in which ldo_ea and ldo_bias were extracted (capacitance only) and every other leaf was a schematic with estimated wire loads. Each figure below comes from `signoff sim signoff/ldo.toml BENCH --corner CORNER --at ...` on the tree as it stood after the step, with the settings in the table, and every extracted cell is capacitance only.

| Row | Setting | 816fa87 | ldo_pass | ldo_divider | ldo_cout | ldo_miller |
|---|---|---|---|---|---|---|
| undershoot | slow, 125 C | 141.5 mV | 127.3 mV | | 129.4 mV | 131.1 mV |
| loadstep_peak | slow, 125 C (not a row setting) | 1.348 V | 1.340 V | | 1.341 V | 1.341 V |
| phase_margin | slow, -40 C, 0.1 mA | 59.5 deg | 63.8 deg | 62.7 deg | | 61.9 deg |
| phase_margin_host | fast, -40 C, 0.1 mA, 30 pF | 57.4 deg | | | 59.5 deg | |
| psrr_100k | slow, 125 C | 25.16 dB | 25.24 dB | | | 25.21 dB |
| psrr_1k | slow, 125 C | | 67.08 dB | | | 67.05 dB |
| trim_down, trim_up, trim_step | tt | 6.058, 6.447, 0.457 % | | 6.058, 6.447, 0.457 % | | |
| output_accuracy | slow, 125 C, 3.6 V | 1.1990 V | | 1.1990 V | | |

Each column holds the leaves of the columns to its left extracted too, and a blank cell is a row that was not run after that step.

## ldo_pass

The pass device is simulated on its merged extraction (build/extracted/ldo_pass_merged.spice from layout/merge_fingers.tcl): one sg13_hv_pmos of 120 fingers with the summed junction areas, 131 fF of wiring from VG to VIN, 49 fF from VG to VOUT and 215 fF from VIN to VOUT, in place of the schematic's estimates of 100 fF on VG and 150 fF on VOUT.

The undershoot fell by 14 mV. The wiring is not the cause: the same merged netlist with the device's `pre_layout=1` restored gave 141.6 mV and 1.348 V. Magic writes `pre_layout=0` on every extracted device, which is how the kit's model takes a layout netlist. It drops the model's own estimate of the gate's overlap and fringe capacitance (the hv PMOS's lov falls from 34.7 to 10.7 nm), because the extraction supplies the wiring instead. With 1200 um of gate that is about 0.1 pF less from VG to each of VIN and VOUT, so the Miller path moves VG further in the first 100 ns of the edge. ldo_ea and ldo_bias have been simulated the same way since they were drawn. The 127.3 mV therefore rests on the kit's own post-layout mode, and 141.6 mV is what the same layout gives with the model's pre-layout estimate left in.

## ldo_divider

The divider's 244 units and 16 dummies extract with 7 to 25 fF on each tap and 2.2 fF on VSENSE, against the schematic's estimates of 3 fF a tap and 20 fF on VSENSE. The taps' extra capacitance sits behind the multiplexer's 1 to 2.3 kOhm, so the FB pole moves down a little and the cold light-load phase margin loses 1.1 degrees. The trim figures do not move, because the ratios are set by unit counts and the extraction holds no resistance.

## ldo_cout

The 16 MIM units extract at 110.1 pF at the slow corner, against 110.0 pF on the schematic (row cout_capacitance of signoff/ldo_cout.toml), with their Metal5 and TopMetal1 straps. In the same step Rz of the Miller network, still a schematic in signoff/ldo.toml, was shortened from 30.5 to 30.27 um (doc/failures/miller-zero-below-range-extracted.md), which raises its zero by 0.76%. The undershoot rose by 2.1 mV across the two changes.

## ldo_miller

The drawn network puts 59 fF from vz to the substrate under the bottom plates and 16 fF on VG from the top plates' strap. The zero is 1.870 MHz at slow with the shorter Rz, where the schematic at 30.5 um gave 1.8685 MHz. The undershoot rose by another 1.7 mV and the cold phase margin fell by 0.8 degrees.

## ldo_trim_mux

Magic extracts each two-finger switch as two devices, 228 in all, which made the trimrange testbench about a fifth slower than with the schematic. The multiplexer is simulated on build/extracted/ldo_trim_mux_merged.spice, in which layout/merge_fingers.tcl joins the two fingers of each switch (166 devices), and which gave the same trim figures as Magic's netlist: 6.0534, 6.4523 and 0.4606 % at tt against 6.0586, 6.4466 and 0.4573 % with the schematic (`signoff sim signoff/ldo.toml trimrange --corner tt`). The path from the selected tap to FB is 2.309 kOhm at slow (trimpins testbench), against 2.301 kOhm with the multiplexer's schematic.

## ldo_divider with its capacitors to ground

The first whole run with the multiplexer extracted stopped nine transients on a time step too small (doc/failures/timestep-with-extracted-divider.md). Magic gives each rppd body of the divider a net of its own that only capacitors reach, and those 260 floating nets coupled the taps and VSENSE to one another. With every capacitor of the divider moved to ground on its own nets (layout/ground_couplings.tcl), each tap keeps its whole capacitance and every run passed.

The undershoot at slow and 125 C rose from 131.1 to 135.1 mV, and the cold phase margin fell from 61.9 to 60.1 degrees. The floating body nets had coupled VSENSE to the taps, a small feed-forward capacitor across the upper half of the string that sped the loop's answer to a fast VOUT move. A resistor body is tied to its own terminals through its resistance, not left floating, so the coupling path through it is an artefact of the extraction, and the higher undershoot is the figure that the macro is held to.

## ldo_ea merged

The amplifier's 99 extracted fingers merge into its 18 devices (build/extracted/ldo_ea_merged.spice), and signoff/ldo.toml simulates that netlist. Its own configuration, signoff/ldo_ea.toml, still signs it off on Magic's netlist. At tt the trimrange and loadstep figures (five settings) agreed with Magic's netlist to 0.01 mV and 0.0001 %, and at slow and 125 C the undershoot was 135.05 mV against 135.06 mV, while the two testbenches took 389 s of CPU against 521 s.

## The whole run with every drawn leaf extracted

The clean-clone CI run of commit 4de1456 ran every row of signoff/ldo.toml at every corner and setting with the seven drawn leaves extracted (ldo_pass, ldo_ea and ldo_trim_mux merged, ldo_divider with its capacitors to ground) and ldo_hold a schematic. Against the CI run of 816fa87, the rows with the least margin moved as follows: the undershoot from 141.5 to 135.05 mV (slow, 125 C) and with 30 pF of host capacitance from 141.75 to 135.61 mV, the phase margin from 59.50 degrees (slow, -40 C, 0.1 mA) to 59.55 degrees, now at fast, -40 C and 0.1 mA, and with the host capacitance from 57.41 to 56.30 degrees (fast, -40 C), the quiescent current stayed at 117.29 uA (tt), the 100 kHz PSRR went from 25.16 to 25.14 dB (slow, 125 C), the mirrors' least headroom from 11.99 to 13.29 mV (fast, sample 6), and loadstep_peak from 1.329 to 1.324 V (fast), still above its 1.32 V and listed as out of reach. The README's results give the whole table.

## Gate overlap of the extracted MOS devices

Magic writes `pre_layout=0` on every MOS that it extracts, which takes the kit model's own overlap and fringe capacitance out of the gate (the lov of sg13_hv_pmos falls from 34.7 to 10.7 nm). Magic's extraction of this kit does not put the gate-to-contact capacitance back as wiring, so layout/merge_fingers.tcl writes `pre_layout=1` on every MOS of the merged netlists. The table compares the two settings on the pass device with Magic's wiring on the same nets.

The figures come from `make gate-caps`, which runs benches/gate_caps.sp with the models and start-up file of a `signoff sim signoff/ldo_pass.toml dropout --corner tt --at temp=25 --at vdd=3.3` run (tt, 25 C). VIN (source and body together) is at 3.3 V and VOUT (drain) at 1.2 V. Each capacitance is the imaginary part of one port current at 1 MHz divided by 2πf, with 1 V of AC on one terminal and the others AC-grounded. The finger is one 10 um finger of Magic's extraction and the merged device is the single device of build/extracted/ldo_pass_merged.spice (w=1200u ng=120), both simulated alone. The cell is the whole extracted ldo_pass with its wiring and `pre_layout=1`.

| Device | pre_layout | VG to VOUT, VOUT moved, 2.9 V | VG to VOUT, VG moved, 2.9 V | VG to VOUT, VOUT moved, 0.4 V | VG to VOUT, VG moved, 0.4 V | VG to VIN, VIN moved, 2.9 V | VG to VIN, VIN moved, 0.4 V |
|---|---|---|---|---|---|---|---|
| one finger | 0 | 0.51 fF | 0.54 fF | 1.31 fF | 6.72 fF | 6.06 fF | 13.2 fF |
| one finger | 1 | 1.67 fF | 1.72 fF | 2.70 fF | 9.76 fF | 8.76 fF | 17.9 fF |
| merged device | 0 | 60.6 fF | 63.0 fF | 157 fF | 779 fF | 727 fF | 1588 fF |
| merged device | 1 | 200.6 fF | 203.7 fF | 325 fF | 1528 fF | 1051 fF | 2149 fF |
| extracted cell | 1 | 249.3 fF | 252.4 fF | 373 fF | 1577 fF | 1182 fF | 2280 fF |

"VOUT moved" reads the gate current, which is what the amplifier sees when VOUT moves. "VG moved" reads the drain current, which loads VOUT when the gate moves. Magic's wiring in build/extracted/ldo_pass_merged.spice is 48.7 fF from VG to VOUT, 130.9 fF from VG to VIN and 215.1 fF from VIN to VOUT. The cell less the merged device with `pre_layout=1` gives exactly the first two (the testbench prints them as wire_gd and wire_gs), so the extraction adds nothing at the gate beyond those lines.

With `pre_layout=0` the device loses 140 fF from VG to VOUT at VG = 2.9 V and 168 fF (gate current) or 749 fF (drain current) at VG = 0.4 V, and 324 to 561 fF from VG to VIN. From VG to VOUT that is 2.9 times the 48.7 fF of wiring that the extraction supplies at VG = 2.9 V, and 3.4 to 15 times at VG = 0.4 V. The figures of the design review (63 against 204 fF at VG = 2.9 V and 0.78 against 1.53 pF at VG = 0.4 V) agree with the drain-current reading to 1%. The gate-current reading is smaller at 0.4 V (157 against 325 fF), because the device is near the edge of saturation there, where the drain's charge follows the gate much more than the gate's follows the drain. The 1.53 pF of the merged device is also above the 1.17 pF of 120 single fingers, because the model gives a device of ng fingers the gate resistance of one finger, as the header of layout/merge_fingers.tcl describes.

benches/gate_caps.meas holds the arithmetic, and tests/gate_caps.test checks it on linear capacitor networks (tests/cases/gate_caps_known.cir and gate_caps_no_cell.cir). The deck types the finger and the merged device's sizes, so they must be changed with the layout.

## Rows moved by the overlap, the split divider and the feed-forward capacitor

Three changes followed the table above, each run at the worst setting of the rows it can move. The first column is the CI run of commit 4de1456. The others come from `signoff sim signoff/ldo.toml BENCH --corner CORNER --at ... -j 1` on a tree that held the change and those to its left, with the commands of runs/undershoot.md, every drawn leaf extracted (capacitance only) and ldo_hold a schematic.

| Row | Setting | 4de1456 | overlap kept | split divider | feed-forward capacitor |
|---|---|---|---|---|---|
| undershoot | slow, 125 C | 135.05 mV | 153.32 mV | 150.04 mV | 127.06 mV |
| undershoot_host | slow, 125 C, 30 pF | 135.61 mV | 153.47 mV | | 128.66 mV |
| loadstep_peak | fast, 125 C | 1.3241 V | 1.3336 V | | 1.3288 V |
| loadstep peak (not a row setting) | slow, 125 C | 1.3425 V | 1.3521 V | 1.3510 V | 1.3449 V |
| phase_margin | fast, -40 C, 0.1 mA | 59.55 deg | 54.32 deg | | 68.47 deg |
| phase_margin_host | fast, -40 C, 0.1 mA, 30 pF | 56.30 deg | 51.25 deg | | 63.55 deg |
| psrr_100k | slow, 125 C | 25.144 dB | 25.029 dB | | 25.027 dB |
| mirror headroom (row mirror_margin_hot from the last step) | slow, 125 C, 8 samples | | 0.51 mV | | 1.99 mV (sample 4) |
| quiescent_current | tt | 117.29 uA | 117.29 uA | | 117.29 uA |

The overlap kept is `pre_layout=1` in the merged ldo_pass, ldo_ea and ldo_trim_mux, and ldo_bias simulated on its merged netlist with the same switch in place of Magic's netlist, in one step (a tree with no commit of its own, because the switch lands with the feed-forward capacitor in commit 4e983cc). The peak at slow and 125 C in the first column comes from the same command on a clone of commit b5c99c9, whose circuits and netlists are those of 4de1456. The split divider is build/extracted/ldo_divider_split.spice from layout/split_couplings.tcl in place of the netlist with every capacitor moved to ground. It gave back 3.3 mV of the 4.0 mV that moving the couplings to ground had cost, and each run of the loadstep testbench took about a fifth longer (188 s of CPU against 165 s). The feed-forward capacitor is the 1 pF from VSENSE to FB in ldo_miller (runs/undershoot.md, attempt 1, where it was first run with the divider's couplings to ground). Its column comes from the clean-clone CI run of commit defdca6, which also started every operating point from the guesses of benches/nodeset.inc (runs/operating_point.md), except the slow peak at 125 C, which comes from `signoff sim signoff/ldo.toml psrr loadstep mirrors loop iq model -j 5` on the same circuits.

A blank cell is a row that was not run after that step.
