* Linear networks in place of the merged device and the cell
* Gate to VOUT, gate to VIN, VOUT to VIN and gate to ground at each gate level
.subckt net2v9 vin vg vout
C1 vg vout 63f
C2 vg vin 204f
C3 vout vin 215f
C4 vg 0 30f
.ends net2v9
.subckt net0v4 vin vg vout
C1 vg vout 780f
C2 vg vin 1530f
C3 vout vin 215f
C4 vg 0 30f
.ends net0v4
* The same with 48.7 fF more from the gate to VOUT and 131 fF more to VIN
.subckt wired2v9 vin vg vout
X1 vin vg vout net2v9
C1 vg vout 48.7f
C2 vg vin 131f
.ends wired2v9
.subckt wired0v4 vin vg vout
X1 vin vg vout net0v4
C1 vg vout 48.7f
C2 vg vin 131f
.ends wired0v4
Vout_d2v9 vout_d2v9 0 dc 1.2 ac 1
Vin_d2v9 vin_d2v9 0 dc 3.3
Vout_s2v9 vout_s2v9 0 dc 1.2
Vin_s2v9 vin_s2v9 0 dc 3.3 ac 1
Vg_g2v9 g_g2v9 0 dc 2.9 ac 1
Vg_d2v9_merged1 g_d2v9_merged1 0 2.9
X_d2v9_merged1 vin_d2v9 g_d2v9_merged1 vout_d2v9 net2v9
Vg_s2v9_merged1 g_s2v9_merged1 0 2.9
X_s2v9_merged1 vin_s2v9 g_s2v9_merged1 vout_s2v9 net2v9
Vout_g2v9_merged1 vout_g2v9_merged1 0 1.2
Vin_g2v9_merged1 vin_g2v9_merged1 0 3.3
X_g2v9_merged1 vin_g2v9_merged1 g_g2v9 vout_g2v9_merged1 net2v9
Vg_d2v9_cell g_d2v9_cell 0 2.9
X_d2v9_cell vin_d2v9 g_d2v9_cell vout_d2v9 wired2v9
Vg_s2v9_cell g_s2v9_cell 0 2.9
X_s2v9_cell vin_s2v9 g_s2v9_cell vout_s2v9 wired2v9
Vout_g2v9_cell vout_g2v9_cell 0 1.2
Vin_g2v9_cell vin_g2v9_cell 0 3.3
X_g2v9_cell vin_g2v9_cell g_g2v9 vout_g2v9_cell wired2v9
Vout_d0v4 vout_d0v4 0 dc 1.2 ac 1
Vin_d0v4 vin_d0v4 0 dc 3.3
Vout_s0v4 vout_s0v4 0 dc 1.2
Vin_s0v4 vin_s0v4 0 dc 3.3 ac 1
Vg_g0v4 g_g0v4 0 dc 0.4 ac 1
Vg_d0v4_merged1 g_d0v4_merged1 0 0.4
X_d0v4_merged1 vin_d0v4 g_d0v4_merged1 vout_d0v4 net0v4
Vg_s0v4_merged1 g_s0v4_merged1 0 0.4
X_s0v4_merged1 vin_s0v4 g_s0v4_merged1 vout_s0v4 net0v4
Vout_g0v4_merged1 vout_g0v4_merged1 0 1.2
Vin_g0v4_merged1 vin_g0v4_merged1 0 3.3
X_g0v4_merged1 vin_g0v4_merged1 g_g0v4 vout_g0v4_merged1 net0v4
Vg_d0v4_cell g_d0v4_cell 0 0.4
X_d0v4_cell vin_d0v4 g_d0v4_cell vout_d0v4 wired0v4
Vg_s0v4_cell g_s0v4_cell 0 0.4
X_s0v4_cell vin_s0v4 g_s0v4_cell vout_s0v4 wired0v4
Vout_g0v4_cell vout_g0v4_cell 0 1.2
Vin_g0v4_cell vin_g0v4_cell 0 3.3
X_g0v4_cell vin_g0v4_cell g_g0v4 vout_g0v4_cell wired0v4
