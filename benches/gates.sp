LieTrimLdo gate voltages of every device

* Supply ramp and bench sources at code 16
VINSRC vin 0 PWL(0 0 10u {vdd})
.include pins.inc

* macro top level over its leaf cells
.include ../spice/ldo.spice

* Macro with the host's sense connection and 1 mA load
Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
Rload vout 0 1.2k

.control
set num_threads=1
echo "gates: power-up at code 16 with 1 mA, settled by 80 us"
tran 20n 80u
let last = length(time) - 1
let vout_v = v(vout)[last]
echo "gates: VOUT settles at $&vout_v V"

* Write a check for every MOS in the expanded netlist
* The checks read node voltages at the last time point, because an op after the transient can fail silently.
* The ground node 0 has no vector, so its voltage is written as the number 0.
echo "gates: listing the MOS devices"
listing e > gates_listing.txt
echo "gate checks" > gates_checks.cir
echo ".control" >> gates_checks.cir
shell 'sed -n -e "s/^ *[0-9]* : \(n[.][^ ]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) [^ ]* [^ ]*mos[^ ]* .*/let devices = devices + 1\nlet gate_now = abs(v(\3)[last] - v(\4)[last])\nif gate_now gt max_gate_v\nlet max_gate_v = gate_now\nset worst_device = \1\nend\nlet gate_now = abs(v(\3)[last] - v(\2)[last])\nif gate_now gt max_gate_v\nlet max_gate_v = gate_now\nset worst_device = \1\nend/p" gates_listing.txt | sed -e "s/v(0)\[last\]/0/g" >> gates_checks.cir'
echo ".endc" >> gates_checks.cir

* Run the checks
let devices = 0
let max_gate_v = -1
set worst_device = none
source gates_checks.cir

* Figure
if devices eq 0
  echo "gates: no MOS device found in the listing"
end
if devices gt 0
  echo "gates: $&devices devices, the largest on $worst_device"
  echo "max_gate_v = $&max_gate_v"
end
.endc

.end
