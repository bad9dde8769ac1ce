* 100 pF beside 10 kOhm, driven through 100 Ohm
Vdrive drive 0 dc 1.2 ac 1
Rsource drive vout 100
Vsense vout vcell 0
Cknown vcell 0 100p
Rleak vcell 0 10k
