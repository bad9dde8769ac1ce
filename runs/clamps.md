# Clamp capacitors of the amplifier's cascode source nodes

ldo_ea carries five MIM clamps, each from a cascode source node to its own rail: CT (0.49 pF, 18 um square) from ts to VIN, CF1 and CF2 (0.15 pF, 10 um) from f1 and f2 to GND, and CL1 and CL2 (0.22 pF, 12 um) from l1 and l2 to VIN. This record measures what they do to the mirrors' saturation through fast load edges and supply steps, and what clamp would be needed to hold a mirror through each event.

## How the runs were made

Every figure is the least saturation headroom of any of the ten mirror devices (MT, MTC, MS1, MS2, MC1, MC2, ML1, ML2, MLC1, MLC2) through the transient, taken point by point against each device's own saturation voltage, from the mirrors testbench (benches/mirrors.sp) of signoff/ldo.toml. The runs are on the schematic (`--schematic`), at the fast corner (ff, 3.6 V, 125 C, bcs passives) where the row binds, with the 8 fixed-seed mismatch samples of row mirror_margin, and the figure is the least over the samples. The testbench's parameters set the event:

| Event | Settings |
|---|---|
| load step 0.1 to 10 mA and back, edge t | `--at edge=t` |
| supply step 3.6 to 2.7 V and back at 10 mA, edge t | `--at rbase=120 --at istep=0 --at vstep=0.9 --at vedge=t` |
| supply glitch of 0.2 or 0.5 V at 10 mA with 1 ns edges | `--at rbase=120 --at istep=0 --at vstep=0.2,0.5 --at vedge=1n` |

For example `signoff sim signoff/ldo.toml mirrors --corner fast --schematic --samples 8 --at edge=1u,300n,100n -j 2`. "Without" is the same command in a copy of the tree whose ldo_ea schematic has the five clamps deleted. The clamp variants of attempts 1 and 2 are copies with the clamp sizes changed in xschem/ldo_ea.sch. None of these copies is committed. Every copy is of commit 0245484, whose circuit is the released macro's with the testbench's new parameters.

## Attempt 0: the clamps as built, and none

| Event | With clamps | Without | Worst device |
|---|---|---|---|
| load step, 1 us edges | 14.56 mV | 14.49 mV | MLC2 after the falling edge |
| load step, 700 ns | -5.16 mV | -4.63 mV | MLC2 (falling), MLC1 (rising) |
| load step, 500 ns | -53.59 mV | -52.18 mV | MLC1 |
| load step, 300 ns | -128.59 mV | -128.13 mV | MLC1 |
| load step, 100 ns | -134.79 mV | -134.72 mV | MLC1 |
| supply step, 100 ns | -136.17 mV | -135.79 mV | MLC1, MS1 -12.7 mV |
| supply glitch 0.2 V, 1 ns | 26.36 mV | 25.96 mV | |
| supply glitch 0.5 V, 1 ns | -124.37 mV | -117.62 mV | MLC1 |

The two columns differ by less than the spread of the samples (1 to 6 mV, 1 sigma) for every event. The fastest load edge at which every mirror stays saturated is between 700 ns and 1 us, and the clamps do not move it.

## What each clamp would have to hold

The waveforms of sample 1 at 700 ns (a scratch copy of its run with `wrdata` of the node voltages) show the mechanism. On the rising load edge VOUT and FB fall, the input pair steers the tail current into M1, and the current of the diode branch through MLC1 falls from 10 uA to near zero for about 50 ns. Both gate-source voltages of the load stack shrink with it: d1 rises by 91 mV (ML1 and ML2 follow the smaller current) and l1 falls by 58 mV (MLC1 follows it), so MLC1's source-drain voltage falls from 294 to 144 mV while its saturation voltage stays near 140 mV. On the falling edge VG rises to VIN - 0.47 V to turn the pass device down, and MLC2, between l2 and VG, runs out of voltage for about 60 ns. The 100 ns supply step starves the same branch for 250 ns (f1 rises to 1.0 V, MC1 is off) while the loop pulls VG after VIN.

So every loss of saturation is a branch that slews, with its current gone for 40 to 250 ns. A clamp holds its node within ΔV against a current I for t = C·ΔV/I. Holding l1 within 20 mV against the 5 to 10 uA of imbalance for 50 ns needs about 15 to 25 pF, and for the 250 ns of the supply step about 60 pF. The folding-node clamps CF1 and CF2 are held to 0.15 pF by the folding pole (60 MHz or more), and the clamps as built hold their nodes for about 1 ns. Even a clamp that held l1 still would not keep MLC1 saturated, because more than half of the loss (91 of 149 mV) is d1, the mirror's own gate, which must move for the mirror to follow its current.

## Attempt 1: clamps four times larger

CT 36 um square (1.9 pF), CL1 and CL2 24 um (0.86 pF), CF1 and CF2 unchanged at the folding-pole limit. Load step, 700 ns edges: -19.43 mV against -5.16 mV as built (MLC1 -7.1 mV, MLC2 0.5 mV in sample 1). Worse, not better.

## Attempt 2: load clamps sized from the event

CL1 and CL2 at 100 um square (15 pF each, above the kit's largest MIM unit, so a schematic study only). Load step, 700 ns edges: -132.89 mV, with MLC1 at -129.6 mV in sample 1. A large clamp on l1 keeps l1 from following MLC1's current back up once the branch current returns, so MLC1 stays out of saturation for much longer. The load mirror's pole also falls far below the loop's crossover with such a clamp.

## Conclusion

No load edge and no supply step exists at which the clamps make the difference between a saturated and an unsaturated mirror. Within the pole budget a clamp bridges about a nanosecond, the events that drop the mirrors out of saturation last 40 to 250 ns, and larger clamps made the margin worse. The 1 us load edge of the specification is held by the wide-swing bias margins alone (14.56 mV at fast, row mirror_margin), and the clamps stay at their built sizes, as the specification asks. No row on a faster edge and no fault that leaves the clamps out were added, because no such row could tell the design with the clamps from the one without them.
