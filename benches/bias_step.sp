* Mirror headroom through a step of the amplifier's branch currents
.param vdd=3.3 step=0.15

Vin vin 0 {vdd}

* bias current from the supply, 5 uA beside 10 MOhm
Vbias bias_src vin 50
Rbias bias_src ibias 10meg

* bias network and amplifier
Xbias vin 0 ibias vbn vcn vbp vcp ldo_bias
Xea vin 0 fb vref vg vbn vcn vbp vcp ldo_ea

.include passload.inc
Rload vout 0 1.2k

* feedback at half the output
Rtop vout fb 15k
Rbottom fb 0 15k

* Reference stepped through 10 kOhm
* A step of 150 mV slews the output, so the input pair moves about 10 uA from
* one folded branch to the other, first one way and then back.
Vref vref_src 0 pwl(0 0.6 20u 0.6 20.1u {0.6+step} 40u {0.6+step} 40.1u 0.6)
Rref vref_src vref 10k

.control
set num_threads=1

* Find the sinks and the loads by their nets
shell rm -f bias_step_save.cir bias_step_sat.cir
listing e > bias_step_listing.txt
shell tclsh $ROOT/benches/mirrors.tcl bias_step_listing.txt bias_step ms1:vbn:0:xea.f1 ms2:vbn:0:xea.f2 ml1:xea.d1:vin:xea.l1 ml2:xea.d1:vin:xea.l2
save v(vin) v(xea.f1) v(xea.f2) v(xea.l1) v(xea.l2)
source bias_step_save.cir

* Step the reference up and back
tran 10n 60u

* Figure
source bias_step_sat.cir
let vds_ms1 = v(xea.f1)
let vds_ms2 = v(xea.f2)
let vds_ml1 = v(vin) - v(xea.l1)
let vds_ml2 = v(vin) - v(xea.l2)
set headroom_bench = bias_step
set headroom_figure = headroom_mv
set headroom_devices = ( ms1 ms2 ml1 ml2 )
let headroom_stop = 59.9u
.include headroom.meas
.endc
.end
