* Mirror headroom through the load step
.param vdd=3.3 edge=1u rbase=12k istep=9.9m vstep=0 vedge=100n

* supply, stepped down by vstep and back when it is set
Vin vin 0 pwl(0 {vdd} 10u {vdd} {10u+vedge} {vdd-vstep} 30u {vdd-vstep} {30u+vedge} {vdd})
.include pins.inc
* macro top level over its leaf cells
.include ../spice/ldo.spice
* operating point guesses
.include nodeset.inc

Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo
* light load as a resistor, so the operating point converges, and the step as a current
Rload vout 0 {rbase}
Istep vout 0 pwl(0 0 10u 0 {10u+edge} {istep} 30u {istep} {30u+edge} 0)

.save v(vin) v(vout) v(xdut.vg) v(xdut.xea.ts) v(xdut.xea.tail) v(xdut.xea.f1) v(xdut.xea.f2)
+ v(xdut.xea.d1) v(xdut.xea.l1) v(xdut.xea.l2)

.control
* find the mirror devices by their nets
* An extracted amplifier renames its devices, so each is found by its gate
* and channel nets, and its saturation voltage is saved through the step.
shell rm -f mirrors_save.cir mirrors_sat.cir
listing e > mirrors_listing.txt
shell tclsh $ROOT/benches/mirrors.tcl mirrors_listing.txt mirrors mt:xdut.vbp:vin:xdut.xea.ts mtc:xdut.vcp:xdut.xea.ts:xdut.xea.tail ms1:xdut.vbn:0:xdut.xea.f1 ms2:xdut.vbn:0:xdut.xea.f2 mc1:xdut.vcn:xdut.xea.f1:xdut.xea.d1 mc2:xdut.vcn:xdut.xea.f2:xdut.vg ml1:xdut.xea.d1:vin:xdut.xea.l1 ml2:xdut.xea.d1:vin:xdut.xea.l2 mlc1:xdut.vcp:xdut.xea.l1:xdut.xea.d1 mlc2:xdut.vcp:xdut.xea.l2:xdut.vg

* step the load
* The load is held for 20 us, half as long as in the loadstep testbench,
* because the loop settles within 5 us and the eight mismatch samples of each
* corner run this deck. The saves follow optran.inc, whose reset drops them.
.include optran.inc
source mirrors_save.cir
tran 5n 45u
source mirrors_sat.cir

* Figure
let vds_mt = v(vin) - v(xdut.xea.ts)
let vds_mtc = v(xdut.xea.ts) - v(xdut.xea.tail)
let vds_ms1 = v(xdut.xea.f1)
let vds_ms2 = v(xdut.xea.f2)
let vds_mc1 = v(xdut.xea.d1) - v(xdut.xea.f1)
let vds_mc2 = v(xdut.vg) - v(xdut.xea.f2)
let vds_ml1 = v(vin) - v(xdut.xea.l1)
let vds_ml2 = v(vin) - v(xdut.xea.l2)
let vds_mlc1 = v(xdut.xea.l1) - v(xdut.xea.d1)
let vds_mlc2 = v(xdut.xea.l2) - v(xdut.vg)
set headroom_bench = mirrors
set headroom_figure = mirror_margin_mv
set headroom_devices = ( mt mtc ms1 ms2 mc1 mc2 ml1 ml2 mlc1 mlc2 )
let headroom_stop = 44.9u
.include headroom.meas
.endc
.end
