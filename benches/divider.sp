LieTrimLdo feedback divider tap steps

* Sense line at 1.2 V through the source resistance of the VOUT run
VSENSESRC sense_src 0 1.2
RSENSE sense_src vsense 2

* Divider with its taps open
* The multiplexer's switches draw no DC current, so the taps carry no load.
XDIV vsense 0 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+ tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ldo_divider

.save v(vsense) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)

.control
set num_threads=1
echo "divider: operating point with 1.2 V on VSENSE"
op

* Gather the taps from the top of the string down
let taps = vector(32)
let taps[0] = v(tap0)
let taps[1] = v(tap1)
let taps[2] = v(tap2)
let taps[3] = v(tap3)
let taps[4] = v(tap4)
let taps[5] = v(tap5)
let taps[6] = v(tap6)
let taps[7] = v(tap7)
let taps[8] = v(tap8)
let taps[9] = v(tap9)
let taps[10] = v(tap10)
let taps[11] = v(tap11)
let taps[12] = v(tap12)
let taps[13] = v(tap13)
let taps[14] = v(tap14)
let taps[15] = v(tap15)
let taps[16] = v(tap16)
let taps[17] = v(tap17)
let taps[18] = v(tap18)
let taps[19] = v(tap19)
let taps[20] = v(tap20)
let taps[21] = v(tap21)
let taps[22] = v(tap22)
let taps[23] = v(tap23)
let taps[24] = v(tap24)
let taps[25] = v(tap25)
let taps[26] = v(tap26)
let taps[27] = v(tap27)
let taps[28] = v(tap28)
let taps[29] = v(tap29)
let taps[30] = v(tap30)
let taps[31] = v(tap31)
let sense = v(vsense)

* Figures
.include divider.meas
.endc

.end
