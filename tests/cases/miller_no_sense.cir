* 9 pF and 8 kOhm with no sense source
Vdrive drive 0 dc 2.2 ac 1
Rsource drive vg 1meg
Cc vg vz 9p
Rz vz vout 8k
Vlevel level 0 1.2
Rlevel level vout 1meg
Cout vout 0 100p
