# Rows moved by each extracted leaf

The leaves are extracted into signoff/ldo.toml one at a time, and after each the rows that the leaf can move are run at their worst setting of the last CI table. The starting point is the CI run of commit 816fa87, in which ldo_ea and ldo_bias were extracted (capacitance only) and every other leaf was a schematic with estimated wire loads. Each figure below comes from `signoff sim signoff/ldo.toml BENCH --corner CORNER --at ...` on the tree as it stood after the step, with the settings in the table, and every extracted cell is capacitance only.

| Row | Setting | 816fa87 | ldo_pass extracted | ldo_divider extracted too |
|---|---|---|---|---|
| undershoot | slow, 125 C | 141.5 mV | 127.3 mV | |
| loadstep_peak | slow, 125 C (not a row setting) | 1.348 V | 1.340 V | |
| phase_margin | slow, -40 C, 0.1 mA | 59.5 deg | 63.8 deg | 62.7 deg |
| psrr_100k | slow, 125 C | 25.16 dB | 25.24 dB | |
| psrr_1k | slow, 125 C | | 67.08 dB | |
| trim_down, trim_up, trim_step | tt | 6.058, 6.447, 0.457 % | | 6.058, 6.447, 0.457 % |
| output_accuracy | slow, 125 C, 3.6 V | 1.1990 V | | 1.1990 V |

## ldo_pass

The pass device is simulated on its merged extraction (build/extracted/ldo_pass_merged.spice from layout/merge_fingers.tcl): one sg13_hv_pmos of 120 fingers with the summed junction areas, 131 fF of wiring from VG to VIN, 49 fF from VG to VOUT and 215 fF from VIN to VOUT, in place of the schematic's estimates of 100 fF on VG and 150 fF on VOUT.

The undershoot fell by 14 mV. The wiring is not the cause: the same merged netlist with the device's `pre_layout=1` restored gave 141.6 mV and 1.348 V. Magic writes `pre_layout=0` on every extracted device, which is how the kit's model takes a layout netlist. It drops the model's own estimate of the gate's overlap and fringe capacitance (the hv PMOS's lov falls from 34.7 to 10.7 nm), because the extraction supplies the wiring instead. With 1200 um of gate that is about 0.1 pF less from VG to each of VIN and VOUT, so the Miller path moves VG further in the first 100 ns of the edge. ldo_ea and ldo_bias have been simulated the same way since they were drawn. The 127.3 mV therefore rests on the kit's own post-layout mode, and 141.6 mV is what the same layout gives with the model's pre-layout estimate left in.

## ldo_divider

The divider's 244 units and 16 dummies extract with 7 to 25 fF on each tap and 2.2 fF on VSENSE, against the schematic's estimates of 3 fF a tap and 20 fF on VSENSE. The taps' extra capacitance sits behind the multiplexer's 1 to 2.3 kOhm, so the FB pole moves down a little and the cold light-load phase margin loses 1.1 degrees. The trim figures do not move, because the ratios are set by unit counts and the extraction holds no resistance.
