* 10 uH, which reads as a negative capacitance of 2.533 nF at 1 MHz
Vdrive drive 0 dc 1.2 ac 1
Rsource drive vout 100
Vsense vout vcell 0
Lknown vcell 0 10u
