* 8 kOhm on the VG side and 9 pF on the VOUT side, zero at 2.2105 MHz
Vdrive drive 0 dc 2.2 ac 1
Rsource drive vg 1meg
Rz vg vz 8k
Cc vz xout 9p
Vlevel level 0 1.2
Rlevel level vout 1meg
Vsense xout vout 0
Cout vout 0 100p
