# Shorts and open gates in the first multiplexer layout

The first GDS of layout/ldo_trim_mux.tcl failed LVS with 205 NMOS against 148 in the schematic and most of the rail-well PMOS terminals on one net, and failed DRC on the Metal1 and Metal2 area rules.

Cause: three slips in the script.

- The switches were placed as if the generator's `w` were the total width. It is the width of one finger, so a 16 um switch in two fingers is drawn with `w 8 nf 2`, and the device is half as long as the script assumed. The gate joins and the input and output vias then lay outside the device, every finger kept a gate of its own, and the two fingers no longer merged into one device.
- The PMOS and NMOS rows of each bit used the same x offsets, so a PMOS riser coming down to its bus and an NMOS riser coming up to another bus overlapped on Metal3 between the two buses. pbias was shorted to the rail, and first to bit, in every stage.
- The generator's own gate pads are under the area rules (Metal2 0.144 um², Metal1 0.09 um²) when nothing is drawn over them, and so are the drain and source ends of the 0.3 um pull-down devices.

Fix: the switches are drawn with `w 8 nf 2` and no Metal2 on their gate pads, with the pads at each end joined on Metal1. The PMOS group of each bit sits left of its NMOS group, so no two risers share an x. The small devices' gate pads are lengthened outwards on Metal2, and the long devices' ends on Metal1. `signoff run signoff/ldo_trim_mux.toml --only drc,lvs` then passed.
