* Operating point guesses of the macro

* Each guess is a straight line in the supply and in optemp, which the
* control block sets to the run's temperature before it resets the circuit.
* The lines were fitted to the operating points of tt, ss and ff at -40 to
* 125 C, 2.7 to 3.6 V and 0.1 to 10 mA, which they meet within about 60 mV.
* They are guesses, not a solution: Newton starts from them and ngspice
* falls back to the optran ramp where it does not converge.
* One node a line, so that a node missing from a netlist is only warned of.
* The trim bits give the multiplexer's logic levels, code 16 by default.
.param optemp=25 trimbit0=0 trimbit1=0 trimbit2=0 trimbit3=0 trimbit4=1

* loop and output
.nodeset v(xdut.vg)={vdd-0.9+0.0008*optemp}
.nodeset v(vout)=1.2
.nodeset v(xdut.fb)=0.6
.nodeset v(xdut.xmiller.vz)=1.2

* bias
.nodeset v(ibias)={0.83-0.00057*optemp}
.nodeset v(xdut.vbn)={0.83-0.00057*optemp}
.nodeset v(xdut.vcn)={1.08-0.0001*optemp}
.nodeset v(xdut.vbp)={vdd-0.76+0.0011*optemp}
.nodeset v(xdut.vcp)={vdd-0.89+0.0008*optemp}

* amplifier
.nodeset v(xdut.xea.ts)={vdd-0.18-0.0002*optemp}
.nodeset v(xdut.xea.tail)={1.33-0.0011*optemp}
.nodeset v(xdut.xea.f1)={0.3+0.0004*optemp}
.nodeset v(xdut.xea.f2)={0.3+0.0004*optemp}
.nodeset v(xdut.xea.d1)={vdd-0.71+0.0012*optemp}
.nodeset v(xdut.xea.l1)={vdd-0.18-0.0002*optemp}
.nodeset v(xdut.xea.l2)={vdd-0.18-0.0002*optemp}

* start-up hold, released
* hx and the multiplexer's clip nodes are left out, because they carry no DC
* current and a guess there made Newton diverge at -40 C.
.nodeset v(xdut.xhold.hold)=0.045
.nodeset v(xdut.xhold.hn)=0.01
.nodeset v(xdut.xhold.h5)={0.28*vdd+0.65-0.0012*optemp}
.nodeset v(xdut.xhold.h)={vdd-0.28+0.002*optemp}
.nodeset v(xdut.xhold.hs)={vdd-0.28+0.002*optemp}
.nodeset v(xdut.xhold.u1)={0.936*vdd-0.69+0.00074*optemp}
.nodeset v(xdut.xhold.u2)={0.74*vdd-1.08+0.001*optemp}
.nodeset v(xdut.xhold.u3)={0.2*vdd-0.46+0.00034*optemp}
.nodeset v(xdut.xhold.u8)={0.77-0.0006*optemp}
.nodeset v(xdut.xhold.a)={0.956*vdd-0.62+0.00077*optemp}
.nodeset v(xdut.xhold.an)={0.66-0.00064*optemp}

* trim multiplexer, rail and logic
.nodeset v(xdut.xmux.rail)={0.944*vdd-0.48+0.0013*optemp}
.nodeset v(xdut.xmux.pbias)={0.9*vdd-0.91+0.0029*optemp}
.nodeset v(xdut.xmux.bit0)={trimbit0*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bitb0)={(1-trimbit0)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bit1)={trimbit1*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bitb1)={(1-trimbit1)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bit2)={trimbit2*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bitb2)={(1-trimbit2)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bit3)={trimbit3*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bitb3)={(1-trimbit3)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bit4)={trimbit4*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.bitb4)={(1-trimbit4)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.first0)={(1-trimbit0)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.first1)={(1-trimbit1)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.first2)={(1-trimbit2)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.first3)={(1-trimbit3)*(0.944*vdd-0.48+0.0013*optemp)}
.nodeset v(xdut.xmux.first4)={(1-trimbit4)*(0.944*vdd-0.48+0.0013*optemp)}
