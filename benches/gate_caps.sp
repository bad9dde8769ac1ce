* Gate capacitance of the pass device at 1 MHz
.param vdd=3.3

* One finger and the merged device, with the model's overlap and without
.subckt finger0 vin vg vout
X1 vout vg vin vin sg13_hv_pmos w=10u l=0.5u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u pre_layout=0
.ends finger0

.subckt finger1 vin vg vout
X1 vout vg vin vin sg13_hv_pmos w=10u l=0.5u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u pre_layout=1
.ends finger1

.subckt merged0 vin vg vout
X1 vout vg vin vin sg13_hv_pmos w=1200u l=0.5u ng=120 as=240p ad=228p ps=1328u pd=1245.6u pre_layout=0
.ends merged0

.subckt merged1 vin vg vout
X1 vout vg vin vin sg13_hv_pmos w=1200u l=0.5u ng=120 as=240p ad=228p ps=1328u pd=1245.6u pre_layout=1
.ends merged1

* VOUT moved, VG at 2.9 V
Vout_d2v9 vout_d2v9 0 dc 1.2 ac 1
Vin_d2v9 vin_d2v9 0 dc 3.3
Vg_d2v9_finger0 g_d2v9_finger0 0 2.9
Vg_d2v9_finger1 g_d2v9_finger1 0 2.9
Vg_d2v9_merged0 g_d2v9_merged0 0 2.9
Vg_d2v9_merged1 g_d2v9_merged1 0 2.9
Vg_d2v9_cell g_d2v9_cell 0 2.9
Xd2v9_finger0 vin_d2v9 g_d2v9_finger0 vout_d2v9 finger0
Xd2v9_finger1 vin_d2v9 g_d2v9_finger1 vout_d2v9 finger1
Xd2v9_merged0 vin_d2v9 g_d2v9_merged0 vout_d2v9 merged0
Xd2v9_merged1 vin_d2v9 g_d2v9_merged1 vout_d2v9 merged1
Xd2v9_cell vin_d2v9 g_d2v9_cell vout_d2v9 ldo_pass

* VIN moved, VG at 2.9 V
Vout_s2v9 vout_s2v9 0 dc 1.2
Vin_s2v9 vin_s2v9 0 dc 3.3 ac 1
Vg_s2v9_finger0 g_s2v9_finger0 0 2.9
Vg_s2v9_finger1 g_s2v9_finger1 0 2.9
Vg_s2v9_merged0 g_s2v9_merged0 0 2.9
Vg_s2v9_merged1 g_s2v9_merged1 0 2.9
Vg_s2v9_cell g_s2v9_cell 0 2.9
Xs2v9_finger0 vin_s2v9 g_s2v9_finger0 vout_s2v9 finger0
Xs2v9_finger1 vin_s2v9 g_s2v9_finger1 vout_s2v9 finger1
Xs2v9_merged0 vin_s2v9 g_s2v9_merged0 vout_s2v9 merged0
Xs2v9_merged1 vin_s2v9 g_s2v9_merged1 vout_s2v9 merged1
Xs2v9_cell vin_s2v9 g_s2v9_cell vout_s2v9 ldo_pass

* VOUT moved, VG at 0.4 V
Vout_d0v4 vout_d0v4 0 dc 1.2 ac 1
Vin_d0v4 vin_d0v4 0 dc 3.3
Vg_d0v4_finger0 g_d0v4_finger0 0 0.4
Vg_d0v4_finger1 g_d0v4_finger1 0 0.4
Vg_d0v4_merged0 g_d0v4_merged0 0 0.4
Vg_d0v4_merged1 g_d0v4_merged1 0 0.4
Vg_d0v4_cell g_d0v4_cell 0 0.4
Xd0v4_finger0 vin_d0v4 g_d0v4_finger0 vout_d0v4 finger0
Xd0v4_finger1 vin_d0v4 g_d0v4_finger1 vout_d0v4 finger1
Xd0v4_merged0 vin_d0v4 g_d0v4_merged0 vout_d0v4 merged0
Xd0v4_merged1 vin_d0v4 g_d0v4_merged1 vout_d0v4 merged1
Xd0v4_cell vin_d0v4 g_d0v4_cell vout_d0v4 ldo_pass

* VIN moved, VG at 0.4 V
Vout_s0v4 vout_s0v4 0 dc 1.2
Vin_s0v4 vin_s0v4 0 dc 3.3 ac 1
Vg_s0v4_finger0 g_s0v4_finger0 0 0.4
Vg_s0v4_finger1 g_s0v4_finger1 0 0.4
Vg_s0v4_merged0 g_s0v4_merged0 0 0.4
Vg_s0v4_merged1 g_s0v4_merged1 0 0.4
Vg_s0v4_cell g_s0v4_cell 0 0.4
Xs0v4_finger0 vin_s0v4 g_s0v4_finger0 vout_s0v4 finger0
Xs0v4_finger1 vin_s0v4 g_s0v4_finger1 vout_s0v4 finger1
Xs0v4_merged0 vin_s0v4 g_s0v4_merged0 vout_s0v4 merged0
Xs0v4_merged1 vin_s0v4 g_s0v4_merged1 vout_s0v4 merged1
Xs0v4_cell vin_s0v4 g_s0v4_cell vout_s0v4 ldo_pass

* VG moved from 2.9 V, drain and VIN currents read
Vg_g2v9 g_g2v9 0 dc 2.9 ac 1
Vout_g2v9_finger0 vout_g2v9_finger0 0 1.2
Vin_g2v9_finger0 vin_g2v9_finger0 0 3.3
Vout_g2v9_finger1 vout_g2v9_finger1 0 1.2
Vin_g2v9_finger1 vin_g2v9_finger1 0 3.3
Vout_g2v9_merged0 vout_g2v9_merged0 0 1.2
Vin_g2v9_merged0 vin_g2v9_merged0 0 3.3
Vout_g2v9_merged1 vout_g2v9_merged1 0 1.2
Vin_g2v9_merged1 vin_g2v9_merged1 0 3.3
Vout_g2v9_cell vout_g2v9_cell 0 1.2
Vin_g2v9_cell vin_g2v9_cell 0 3.3
Xg2v9_finger0 vin_g2v9_finger0 g_g2v9 vout_g2v9_finger0 finger0
Xg2v9_finger1 vin_g2v9_finger1 g_g2v9 vout_g2v9_finger1 finger1
Xg2v9_merged0 vin_g2v9_merged0 g_g2v9 vout_g2v9_merged0 merged0
Xg2v9_merged1 vin_g2v9_merged1 g_g2v9 vout_g2v9_merged1 merged1
Xg2v9_cell vin_g2v9_cell g_g2v9 vout_g2v9_cell ldo_pass

* VG moved from 0.4 V, drain and VIN currents read
Vg_g0v4 g_g0v4 0 dc 0.4 ac 1
Vout_g0v4_finger0 vout_g0v4_finger0 0 1.2
Vin_g0v4_finger0 vin_g0v4_finger0 0 3.3
Vout_g0v4_finger1 vout_g0v4_finger1 0 1.2
Vin_g0v4_finger1 vin_g0v4_finger1 0 3.3
Vout_g0v4_merged0 vout_g0v4_merged0 0 1.2
Vin_g0v4_merged0 vin_g0v4_merged0 0 3.3
Vout_g0v4_merged1 vout_g0v4_merged1 0 1.2
Vin_g0v4_merged1 vin_g0v4_merged1 0 3.3
Vout_g0v4_cell vout_g0v4_cell 0 1.2
Vin_g0v4_cell vin_g0v4_cell 0 3.3
Xg0v4_finger0 vin_g0v4_finger0 g_g0v4 vout_g0v4_finger0 finger0
Xg0v4_finger1 vin_g0v4_finger1 g_g0v4 vout_g0v4_finger1 finger1
Xg0v4_merged0 vin_g0v4_merged0 g_g0v4 vout_g0v4_merged0 merged0
Xg0v4_merged1 vin_g0v4_merged1 g_g0v4 vout_g0v4_merged1 merged1
Xg0v4_cell vin_g0v4_cell g_g0v4 vout_g0v4_cell ldo_pass

.control
set gate_caps_devices = ( finger0 finger1 merged0 merged1 cell )
ac dec 20 100k 10meg

* Figures
.include gate_caps.meas
.endc
.end
