* Model extraction case: linear blocks with known values

* IBIAS sinks into 180 kOhm, mirror outputs parked
.subckt ldo_bias VIN GND IBIAS vbn vcn vbp vcp
Rdiode IBIAS GND 180k
Rvbn vbn GND 1meg
Rvcn vcn GND 1meg
Rvbp vbp GND 1meg
Rvcp vcp GND 1meg
.ends ldo_bias

.subckt ldo_hold VIN GND vbn vbp vcn VG
Rleak VG VIN 1e15
.ends ldo_hold

* gm_ea 200 uS into r_ea 5 MOhm, whose far end sits at 1.5 times VIN
.subckt ldo_ea VIN GND INP INN OUT vbn vcn vbp vcp
Gea GND OUT INP INN 200u
Esupply far GND VIN GND 1.5
Rea OUT far 5meg
Cea OUT GND 0.3p
Csupply OUT VIN 0.2p
Cinput INP GND 0.1p
.ends ldo_ea

* gm_pass 50 mS, gds 200 uS, 10 mA near VSG = 1.09 V
.subckt ldo_pass VIN VG VOUT
Gpass VIN VOUT VIN VG 50m
Ioffset VOUT VIN dc 45m
Rds VIN VOUT 5k
Cgs VG VIN 2p
Cgd VG VOUT 0.2p
Cdb VOUT VIN 0.7p
.ends ldo_pass

* 30 kOhm with its taps on one midpoint
.subckt ldo_divider VSENSE GND tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
Rtop VSENSE tap16 15k
Rbottom tap16 GND 15k
Cbottom VSENSE GND 1p
R31 tap31 tap16 1
R30 tap30 tap16 1
R29 tap29 tap16 1
R28 tap28 tap16 1
R27 tap27 tap16 1
R26 tap26 tap16 1
R25 tap25 tap16 1
R24 tap24 tap16 1
R23 tap23 tap16 1
R22 tap22 tap16 1
R21 tap21 tap16 1
R20 tap20 tap16 1
R19 tap19 tap16 1
R18 tap18 tap16 1
R17 tap17 tap16 1
R15 tap15 tap16 1
R14 tap14 tap16 1
R13 tap13 tap16 1
R12 tap12 tap16 1
R11 tap11 tap16 1
R10 tap10 tap16 1
R9 tap9 tap16 1
R8 tap8 tap16 1
R7 tap7 tap16 1
R6 tap6 tap16 1
R5 tap5 tap16 1
R4 tap4 tap16 1
R3 tap3 tap16 1
R2 tap2 tap16 1
R1 tap1 tap16 1
R0 tap0 tap16 1
.ends ldo_divider

* 3 kOhm from the mid tap to FB, 20 nS from VIN into FB, and 0.5 pF from a
* rail that follows VIN through a pole at 50 kHz
.subckt ldo_trim_mux VIN GND tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB
Rpath tap16 FB 3k
Cground FB GND 0.4p
Rrail VIN rail_rc 1meg
Crail rail_rc GND 3.1831p
Erail rail GND rail_rc GND 1
Csupply FB rail 0.5p
Gsupply GND FB VIN GND 20n
Rt4 TRIM4 GND 1meg
Rt3 TRIM3 GND 1meg
Rt2 TRIM2 GND 1meg
Rt1 TRIM1 GND 1meg
Rt0 TRIM0 GND 1meg
.ends ldo_trim_mux

.subckt ldo_cout VOUT GND
C1 VOUT GND 100p
.ends ldo_cout

* 9 pF in series with 8 kOhm, and 1 pF from VSENSE to FB
.subckt ldo_miller VG VOUT GND VSENSE FB
Cc VG vz 9p
Rz vz VOUT 8k
Cff FB VSENSE 1p
.ends ldo_miller
