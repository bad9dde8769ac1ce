# Operating point from guesses

The testbenches that need the whole macro's operating point (loadstep, mirrors, loop, psrr, iq and the macro deck of the model testbench) include benches/nodeset.inc in their netlist and benches/optran.inc in their control block. The include sets `optemp` to the run's temperature with `alterparam`, resets the circuit so that the guesses follow it, and runs `optran 1 0 0 10n 40u 20u`: Newton starts from the guesses, and only where it fails does ngspice take the 40 us optran ramp that every run took before. ngspice prints "Transient op started" when it takes the ramp, and signoff then notes the transient fallback.

The guesses are straight lines in the supply and the temperature, fitted to the operating points of tt, ss and ff at -40, 25 and 125 C, 2.7, 3.3 and 3.6 V and 0.1, 1 and 10 mA. They cover VG, VOUT, FB, the bias nodes, the amplifier's inner nodes, the hold and the multiplexer's rail and logic. The multiplexer's clip nodes and the hold's hx carry no DC current, and a guess on them made Newton diverge, so they have none. In a sweep of those 81 points on the schematic's top level with the extracted leaves, Newton converged directly at 78. It failed at ss, -40 C and 3.3 V (all three loads), which no row runs, and there the ramp still finds the point.

## Comparison

Each pair of runs below was made on the same netlists (`make netlists layout model`), the "before" run on the tree that first kept the gate overlap (without the feed-forward capacitor, with the divider's couplings moved to ground, and with no commit of its own) and the "after" run on the same tree with the guesses of commit e8caaf1 added. CPU is user plus system time of the whole `signoff sim` command, measured with /usr/bin/time, one ngspice thread. The figures are read from each run's run.log or printed report. No "after" log contains "Transient op started", and every "before" loadstep log does.

| Run | Figure | Before | After | CPU before | CPU after |
|---|---|---|---|---|---|
| `signoff sim signoff/ldo.toml loadstep --corner tt --at temp=125 --at chost=0 -j 1` | undershoot_mv | 146.406 | 146.386 | 163 s | 130 s |
| | peak_v | 1.342347 | 1.342372 | | |
| `signoff sim signoff/ldo.toml loadstep --corner slow --at temp=125 --at chost=0 -j 1` | undershoot_mv | 153.323 | 153.299 | 175 s | 114 s |
| | peak_v | 1.352069 | 1.352103 | | |
| `signoff sim signoff/ldo.toml loadstep --corner fast --at temp=125 --at chost=0 -j 1` | undershoot_mv | 140.223 | 140.210 | 184 s | 119 s |
| | peak_v | 1.333591 | 1.333604 | | |
| `signoff sim signoff/ldo.toml psrr --corner slow --at temp=-40 -j 1` | psrr_1k_db | 68.361 | 68.152 | 55 s | 21 s |
| | psrr_100k_db | 29.033 | 29.034 | | |
| `signoff sim signoff/ldo.toml loop --corner fast --at temp=-40 --at iload=1e-4 --at chost=30p -j 1` | pm_deg | 51.246 | 51.245 | 99 s | 19 s |
| | ugf_hz | 3.4751e6 | 3.4772e6 | | |
| `signoff sim signoff/ldo.toml model --corner tt --at vdd=3.6 --at temp=-40 -j 1` | psrr_delta_db | 0.0278 | 0.0278 | 90 s | 72 s |
| `signoff sim signoff/ldo.toml model --corner slow --at vdd=2.7 --at temp=-40 -j 1` (after only, with the guesses of commit ab51c8e) | psrr_delta_db | | 0.0219 | | 81 s |

The figures differ in the fifth digit, and psrr_1k_db at slow and -40 C in the third. The ramp does not settle the hold's node hn: it is charged while the hold is asserted and then discharges through the subthreshold current of MH2 only, so it still sits near 0.4 V after the 40 us where its DC value is about 1 mV. MH4 leaks from vcn through it, which moves vcn by 0.3 mV and VOUT by about 37 uV (tt, -40 C, 3.6 V, 0.1 mA: 1.199404 V from the ramp, 1.199441 V from Newton). The direct operating point is the settled one.

Commit ab51c8e writes the same guesses one node a line, because ngspice stops on a .nodeset line that names a node missing from the netlist. The model testbench then takes the ramp alone, as it does on the linear cells of tests/model.test.

## Trim testbench

benches/trim.tcl writes its deck with the sources at their levels and the same guesses, and each of its two starts (the search at 25 C, 3.3 V and 1 mA, and the hold at the run's supply and temperature) sets the guesses with `alterparam`, resets the circuit, alters the sources and runs the transient from the operating point that Newton finds. It then reads VOUT after 2 us and every microsecond until two readings agree within 10 uV, as before. Before, each start ramped the supply, the reference and the bias from 0 V over 10 us with `uic` and read VOUT from 20 us on. The search, the verify, the retry after a step too small and the hold are unchanged, so every run still finds its own code.

Each pair below was made on the same netlists (those of commit 3d803a4, with the feed-forward capacitor and the split divider), the "before" run on that commit and the "after" run on commit 3b8dea8. The readings are from each run's command.log.

| Run | Figure | Before | After | CPU before | CPU after |
|---|---|---|---|---|---|
| `signoff sim signoff/ldo.toml trim --corner tt --samples 0 --at vdd=3.3 --at temp=25 -j 1` | code | 16 | 16 | 114 s | 75 s |
| | code 16 at power-up, then verified | 1.1993044, 1.1993836 V | 1.1994266, 1.1994130 V | | |
| | vout_v at 0.1 and 10 mA | 1.199352, 1.199205 V | 1.199473, 1.199347 V | | |
| | pretrim_error_pct | 0.0580 | 0.0478 | | |
| `signoff sim signoff/ldo.toml trim --corner slow --samples 0 --at vdd=2.7 --at temp=-40 -j 1` | code | 16 | 16 | 106 s | 80 s |
| | vout_v at 0.1 and 10 mA | 1.199208, 1.199118 V | 1.199298, 1.199229 V | | |
| | pretrim_error_pct | 0.0610 | 0.0513 | | |
| `signoff sim signoff/ldo.toml trim --corner fast --samples 0 --at vdd=3.6 --at temp=125 -j 1` | code | 16 | 16 | 118 s | 75 s |
| | vout_v at 0.1 and 10 mA | 1.199445, 1.199015 V | 1.199587, 1.199136 V | | |
| | pretrim_error_pct | 0.0540 | 0.0439 | | |

The codes are the same, but the outputs are 90 to 140 uV higher and differ in the fourth digit that the table prints, so the two ways do not give the same figures. The ramp's figures are the unsettled ones. In the "before" runs code 16 read 73 to 84 uV higher when it was verified than when it was first read, while the readings of the "after" runs agree within 15 uV. A transient of the "before" deck at tt and code 16, held at 3.3 V and 1 mA for 400 us (`ngspice -b` on the run's trim.sp with a `tran 20n 400u uic` and a few `meas` lines), gave VOUT of 1.199352 V at 40 us, 1.199402 V at 100 us, 1.199416 V at 200 us and 1.199422 V at 400 us, while the hold's node hn fell only from 0.298 to 0.211 V. It creeps towards the 1.1994266 V that the operating point gives, more slowly than the 10 uV a microsecond that the settling check can see. The trim figures therefore change by up to 0.14 mV (0.012 %) with this change, against a ±18 mV accuracy band.

## In the sign-off

In the clean-clone CI run of commit defdca6, Newton failed from the guesses in 3 of the 32 mirrors runs (slow, -40 C, samples 3, 6 and 8) and in 5 of the 108 trim runs (slow, -40 C, samples 3, 6 and 8 at 2.7 V and samples 4 and 5 at 3.6 V), and those runs took the ramp. Every other run of the testbenches above started from Newton. The model testbench's block deck has no guesses and took the ramp at 10 of its 12 settings. The CI run of the commit before it had stopped on the trim run of sample 4 at 3.6 V, where ngspice's own transient operating point stopped at once (doc/failures/trim-start-from-guesses-at-cold.md), so the trim testbench now sets the ramp of benches/optran.inc as its fallback.

## Saving

Applied to the minutes of each testbench in the README's timing table, the fractions saved above give about 3.8 CPU minutes for loadstep (31 %), 6.9 for loop (81 %, two operating points a run), 0.9 for psrr (61 %), 1.6 for model (20 %), 19 for trim (33 %) and, if mirrors and iq save as much as loadstep, 5.7 and 0.1 more: about 38 of the 117 CPU minutes of signoff/ldo.toml. The CPU times above were measured while other runs shared the machine, so they are estimates.
