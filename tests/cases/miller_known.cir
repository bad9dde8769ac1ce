* 9 pF and 8 kOhm, zero at 2.2105 MHz
Vdrive drive 0 dc 2.2 ac 1
Rsource drive vg 1meg
Cc vg vz 9p
Rz vz xout 8k
Vlevel level 0 1.2
Rlevel level vout 1meg
Vsense xout vout 0
Cout vout 0 100p
