* Trim multiplexer path resistance at the low supply
.param vdd=2.7

* Supply ramps up in 10 us, sense steady
* The multiplexer's pin stages have no reliable DC operating point, so each
* code is read at the end of its own window of one transient.
Vin vin 0 pwl(0 0 10u {vdd})
Vsense sense_src 0 1.2
Rsense sense_src vsense 2

* Divider and multiplexer
Xdiv vsense 0 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+ tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ldo_divider
Xmux vin 0 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+ tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ trim4 trim3 trim2 trim1 trim0 fb ldo_trim_mux

* Trim pins from VIN or 0 V through 1 kOhm, each bit set by alter
* Each bit passes 1 kOhm and 1 nF, which gives the pins 1 us edges,
* because a faster step on several pins at once stalls the transient.
Vbit4 bit4_set 0 0
Rbit4 bit4_set bit4 1k
Cbit4 bit4 0 1n
Bt4 t4_src 0 V = v(vin) * v(bit4)
Rt4 t4_src trim4 1k
Vbit3 bit3_set 0 0
Rbit3 bit3_set bit3 1k
Cbit3 bit3 0 1n
Bt3 t3_src 0 V = v(vin) * v(bit3)
Rt3 t3_src trim3 1k
Vbit2 bit2_set 0 0
Rbit2 bit2_set bit2 1k
Cbit2 bit2 0 1n
Bt2 t2_src 0 V = v(vin) * v(bit2)
Rt2 t2_src trim2 1k
Vbit1 bit1_set 0 0
Rbit1 bit1_set bit1 1k
Cbit1 bit1 0 1n
Bt1 t1_src 0 V = v(vin) * v(bit1)
Rt1 t1_src trim1 1k
Vbit0 bit0_set 0 0
Rbit0 bit0_set bit0 1k
Cbit0 bit0 0 1n
Bt0 t0_src 0 V = v(vin) * v(bit0)
Rt0 t0_src trim0 1k

* Test current into FB, about 2 uA from 2.6 V through 1 MOhm
Vinject inject_src 0 2.6
Rinject inject_src fb 1meg

.save v(fb) v(inject_src) v(tap0) v(tap1) v(tap7) v(tap15) v(tap16) v(tap24) v(tap30) v(tap31)

.control
set num_threads=1
echo "mux_path: path from the selected tap to FB at codes 0 1 7 15 31 30 24 16"

* Power up at code 0 and read it after 30 us, then each code 10 us later
compose path_codes values 0 1 7 15 31 30 24 16
let path_fb = 0 * path_codes
let path_tap = 0 * path_codes
let path_current = 0 * path_codes
let index = 0
let until = 30u
* Start from zero with uic. Started from an operating point at 0 V supply,
* the transient stalled with a time step too small at the slow or the fast
* corner within a few us of a pin edge, whatever the largest step.
* Steps are held to 5 ns, because with the multiplexer's gate overlap kept
* (pre_layout=1) the transient stopped on a step too small at vsense 3 us
* after the change from code 31 to 30 at tt and at fast.
stop when time > 30u
tran 20n 110u 0 5n uic
foreach code 0 1 7 15 31 30 24 16
  if index gt 0
    let rest = $code
    foreach bit 4 3 2 1 0
      let weight = 2 ^ $bit
      let level = rest ge weight
      let rest = rest - level * weight
      alter vbit$bit dc = $&level
    end
    let until = until + 10u
    delete all
    stop when time > $&until
    resume
  end

  * Read FB, the selected tap and the test current at the end of the window
  let last = length(time) - 1
  let reached = time[last]
  if reached lt until
    echo "mux_path: the transient stopped at $&reached s, short of code $code"
  else
    let path_fb[index] = v(fb)[last]
    let path_tap[index] = v(tap$code)[last]
    let path_current[index] = (v(inject_src)[last] - v(fb)[last]) / 1e6
  end
  let index = index + 1
end

* Figures
.include mux_path.meas
.endc

.end
