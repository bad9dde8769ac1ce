* 18 pF and 5 kOhm, zero at 1.7684 MHz
Vdrive drive 0 dc 2.2 ac 2
Rsource drive vg 100k
Cc vg vz 18p
Rz vz xout 5k
Vlevel level 0 1.2
Rlevel level vout 1meg
Vsense xout vout 0
Cout vout 0 100p
