* Power-up at code 16, with late bias and late reference
.param vdd=3.3

* together: supply, reference and bias ramp in 10 us
Vin_a vin_a 0 pwl(0 0 10u {vdd})
Vref_a vref_src_a 0 pwl(0 0 10u 0.6)
Rref_a vref_src_a vref_a 10k
Ibias_a vin_a ibias_a pwl(0 0 10u 5u)
Ribias_a vin_a ibias_a 10meg
Rt4_a vin_a trim4_a 1k
Rt3_a 0 trim3_a 1k
Rt2_a 0 trim2_a 1k
Rt1_a 0 trim1_a 1k
Rt0_a 0 trim0_a 1k
* macro top level over its leaf cells
.include ../spice/ldo.spice

Xdut_a vin_a 0 vout_a vout_a vref_a ibias_a trim4_a trim3_a trim2_a trim1_a trim0_a ldo
Rload_a vout_a 0 1.2k

* bias current 20 us late
Vin_b vin_b 0 pwl(0 0 10u {vdd})
Vref_b vref_src_b 0 pwl(0 0 10u 0.6)
Rref_b vref_src_b vref_b 10k
Ibias_b vin_b ibias_b pwl(0 0 20u 0 30u 5u)
Ribias_b vin_b ibias_b 10meg
Rt4_b vin_b trim4_b 1k
Rt3_b 0 trim3_b 1k
Rt2_b 0 trim2_b 1k
Rt1_b 0 trim1_b 1k
Rt0_b 0 trim0_b 1k
Xdut_b vin_b 0 vout_b vout_b vref_b ibias_b trim4_b trim3_b trim2_b trim1_b trim0_b ldo
Rload_b vout_b 0 1.2k

* reference 20 us late
Vin_c vin_c 0 pwl(0 0 10u {vdd})
Vref_c vref_src_c 0 pwl(0 0 20u 0 30u 0.6)
Rref_c vref_src_c vref_c 10k
Ibias_c vin_c ibias_c pwl(0 0 10u 5u)
Ribias_c vin_c ibias_c 10meg
Rt4_c vin_c trim4_c 1k
Rt3_c 0 trim3_c 1k
Rt2_c 0 trim2_c 1k
Rt1_c 0 trim1_c 1k
Rt0_c 0 trim0_c 1k
Xdut_c vin_c 0 vout_c vout_c vref_c ibias_c trim4_c trim3_c trim2_c trim1_c trim0_c ldo
Rload_c vout_c 0 1.2k

.control
tran 10n 60u uic

* Figures
.include startup.meas

* Write the curves of case a
wrdata startup.txt v(vin_a) v(vout_a)
.endc
.end
