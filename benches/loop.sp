* Loop gain by double injection between VOUT and VSENSE
.param vdd=3.3 iload=1e-3 chost=0

Vin vin 0 {vdd}
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice
* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vsense vref ibias trim4 trim3 trim2 trim1 trim0 ldo

* Load the output with a resistor, because an ideal current sink stalls the operating point at 10 mA
Rload vout 0 {1.2/iload}

* host rail capacitance beside the macro's own 100 pF
Chost vout 0 {chost+1e-18}

* probe outside the macro: series voltage and shunt current injection
Vprobe vsense vout dc 0 ac 1
Iprobe 0 vsense dc 0 ac 0

.control
.include optran.inc
* voltage injection
ac dec 40 1k 1g

* current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 1g

* Figures
.include loop.meas

* Write the loop gain curve
wrdata loop.txt gain_db phase_deg
.endc
.end
