* 10 uH in place of Cc, which reads as a negative capacitance
Vdrive drive 0 dc 2.2 ac 1
Rsource drive vg 1meg
Lc vg vz 10u
Rz vz xout 8k
Vlevel level 0 1.2
Rlevel level vout 1meg
Vsense xout vout 0
Cout vout 0 100p
