* 100 pF with no sense source
Vdrive drive 0 dc 1.2 ac 1
Rsource drive vcell 100
Cknown vcell 0 100p
