* Model extraction case: top level over the linear blocks

.subckt ldo VIN GND VOUT VSENSE VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xbias VIN GND IBIAS vbn vcn vbp vcp ldo_bias
Xhold VIN GND vbn vbp vcn VG ldo_hold
Xea VIN GND FB VREF VG vbn vcn vbp vcp ldo_ea
Xpass VIN VG VOUT ldo_pass
Xmiller VG VOUT GND VSENSE FB ldo_miller
Xdivider VSENSE GND tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ldo_divider
Xmux VIN GND tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB ldo_trim_mux
Xcout VOUT GND ldo_cout
.ends ldo
