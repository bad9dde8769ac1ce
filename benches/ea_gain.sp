* Error amplifier open-loop gain and unity-gain frequency
.param vdd=3.3 iload=1e-3

Vin vin 0 {vdd}
.include pins.inc
Xbias vin 0 ibias vbn vcn vbp vcp ldo_bias
Xea vin 0 inp vref vg vbn vcn vbp vcp ldo_ea
.include passload.inc
Rload vout 0 {1.2/iload}

* Operating point by a bench-side feedback that acts at DC only
* With 60 dB or more of gain, the open amplifier's output sits at a rail for any
* input offset above a few mV, so no fixed input voltage gives it a usable
* operating point. A 30 kOhm divider from VOUT, like the macro's, closes the
* loop through a 100 kOhm and 1 F low-pass into INP: at DC the loop sets VG
* where VOUT is 1.2 V, as in the regulator, and above 2 uHz the low-pass holds
* its node still, so the AC run sees the amplifier open, loaded by the pass
* gate, Cc and Rz. The AC source in series with INP is the only input. The
* resistor stays small because MFB pulls INP up with about 30 nA, which
* must drop only a few mV across it.
Rtop vout fb 15k
Rbot fb 0 15k
Rlp fb fbhold 100k
Clp fbhold 0 1
Vac inp fbhold dc 0 ac 1

.save v(vg) v(inp) v(vout)

.control
op
ac dec 20 0.01 1g

* Figures
.include ea_gain.meas
.endc
.end
