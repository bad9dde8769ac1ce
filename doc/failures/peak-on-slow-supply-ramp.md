# VOUT peak on a slow supply ramp

In scratch runs of the whole macro on the schematic, with VIN ramped from 0 to 2.7 V in 1 ms at ss, -40 C and wcs passives, VREF and IBIAS present from the start and 1 mA of load, VOUT reached 1.47 V near a 1.48 V supply for about 20 us, and 1.46 V again near 1.48 V on a 1 ms fall. The 100 us ramps of the powercycle testbench were too fast to show it.

Cause: MH4, which turns the amplifier's NMOS cascodes off while the hold is asserted, took its gate from the hold branch diode `hn`, and that branch needs two thresholds of VIN (MH0 and MH2), so at the slow corner MH4 could not sink the 1.25 uA of the vcn branch below a supply of about 1.5 V. Near 1.44 V the multiplexer rail turned the trim switches on, FB fell from VIN to a tap at 0 V and the amplifier pulled VG down against the weak hold. VOUT then rose faster than the barely conducting switches could pass the taps to FB, so the loop could not act until the hold took VG back at 1.51 V.

Fix: MH7, a 2/2 NMOS with its gate on `hold` (which CH and MA4 keep at VIN from the start of the ramp), clamps vcn beside MH4 and holds it below 0.07 V at every corner once VIN passes 0.6 V, so the amplifier cannot pull VG down while the hold is asserted. MH4 keeps its gate on `hn`, because with MH4 itself moved to `hold` and shrunk, the optran ramp of the loadstep testbench stopped on a step too small at vcn at ff and -40 C. The powercycle testbench now also cycles the supply in 1 ms, and the highest peak of either cycle is 1.258 V at tt, 1.256 V at slow and 1.248 V at fast, each shortly after the release.
