* Trim range and step at 1 mA
.param vdd=3.3

* supply, reference and bias ramp up in 10 us
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref_src 0 pwl(0 0 10u 0.6)
Rref vref_src vref 10k
Ibias vin ibias pwl(0 0 10u 5u)
Ribias vin ibias 10meg

* trim pins from VIN or 0 V through 1 kOhm
* Each bit is set by alter and passes 1 kOhm and 100 pF, which gives the
* pins 100 ns edges, because a step on several pins at once stalls the
* transient at the slow corner.
Vbit4 bit4_set 0 0
Rbit4 bit4_set bit4 1k
Cbit4 bit4 0 100p
Bt4 t4_src 0 V = v(vin) * v(bit4)
Rt4 t4_src trim4 1k
Vbit3 bit3_set 0 0
Rbit3 bit3_set bit3 1k
Cbit3 bit3 0 100p
Bt3 t3_src 0 V = v(vin) * v(bit3)
Rt3 t3_src trim3 1k
Vbit2 bit2_set 0 0
Rbit2 bit2_set bit2 1k
Cbit2 bit2 0 100p
Bt2 t2_src 0 V = v(vin) * v(bit2)
Rt2 t2_src trim2 1k
Vbit1 bit1_set 0 0
Rbit1 bit1_set bit1 1k
Cbit1 bit1 0 100p
Bt1 t1_src 0 V = v(vin) * v(bit1)
Rt1 t1_src trim1 1k
Vbit0 bit0_set 0 0
Rbit0 bit0_set bit0 1k
Cbit0 bit0 0 100p
Bt0 t0_src 0 V = v(vin) * v(bit0)
Rt0 t0_src trim0 1k

* macro top level over its leaf cells
.include ../spice/ldo.spice

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo

* 1 mA load that lets go below 0.3 V
* An ideal current sink would hold VOUT below ground before the loop
* starts, so the load falls away near 0 V as a real one does.
Bload vout 0 I = 1m * tanh(v(vout) / 0.1)

.save v(vout)

.control
* Power up at code 0
* A DC operating point lands in the held state or fails here, so every
* code is read from one transient that pauses, takes the next code and
* resumes.
stop when time > 30u
tran 20n 250u uic

* Step through the codes, 6 us each
let outputs = vector(32)
let code = 0
let until = 30u
while code lt 32
  let rest = code
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = rest ge weight
    let rest = rest - level * weight
    alter vbit$bit dc = $&level
  end
  let until = until + 6u
  delete all
  stop when time > $&until
  resume
  let reading = v(vout)[length(v(vout)) - 1]
  let reached = time[length(time) - 1]
  if reached lt until
    echo "trimrange: the transient stopped at $&reached s, short of code $&code"
    let reading = 0
  end
  let outputs[code] = reading
  echo "trimrange: code $&code reads $&reading V"
  let code = code + 1
end

* Figures
.include trimrange.meas

* Write the readings of codes 0 to 31
echo $&outputs > trimrange.txt
.endc
.end
