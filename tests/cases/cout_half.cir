* 50 pF, driven with 2 V through 1 kOhm
Vdrive drive 0 dc 1.2 ac 2
Rsource drive vout 1k
Vsense vout vcell 0
Cknown vcell 0 50p
