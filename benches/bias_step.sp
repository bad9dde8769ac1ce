* Mirror headroom through a step of the amplifier's branch currents
.param vdd=3.3 step=0.15

Vin vin 0 {vdd}

* bias current from the supply, 5 uA beside 10 MOhm
Vbias bias_src vin 50
Rbias bias_src ibias 10meg

* bias network and amplifier
Xbias vin 0 ibias vbn vcn vbp vcp ldo_bias
Xea vin 0 fb vref vg vbn vcn vbp vcp ldo_ea

* Load the amplifier with the kit's devices at the sizes of ldo_pass and
* ldo_cout, so that only the drawn cells are cells of this testbench
XMpass vout vg vin vin sg13_hv_pmos w=1200u l=0.5u ng=120 m=1
XCout1 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout2 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout3 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout4 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout5 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout6 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout7 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout8 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout9 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout10 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout11 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout12 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout13 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout14 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout15 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout16 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
Rload vout 0 1.2k

* Miller capacitor, two units in parallel, and its series resistor
XCc1 vg vz cap_cmim w=54.7e-6 l=54.7e-6 m=1
XCc2 vg vz cap_cmim w=54.7e-6 l=54.7e-6 m=1
XRz vz vout 0 rppd w=1e-6 l=30.5e-6 m=1 b=0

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
.include bias_step.meas
.endc
.end
