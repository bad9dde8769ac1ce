# LieTrimLdo

LieTrimLdo is a linear regulator hard macro for IHP SG13G2. It holds a 1.2 V core rail at 0.1 to 10 mA from a 2.7 to 3.6 V input, from -40 to 125 C, with 100 pF of on-chip cap_cmim as its only output capacitor. A 5-bit code on pins selects a tap of the feedback divider, so a tester can trim the output to 1.2 V, and the trim procedure that the tester runs ships with the macro as a Tcl package.

Every block is designed at transistor level on the PDK's sg13_hv devices. Every leaf but the start-up hold is drawn in Magic and simulated extracted (capacitance only) in every row. The hold stays a schematic with estimated wire loads until the enable mode changes it. The user guide, with the results, the trim procedure and the curves, is the datasheet in doc/datasheet.md.

## Block diagram

```
                 VIN (2.7 to 3.6 V)
                  |
  IBIAS (5 uA) -> ldo_bias --vbn vcn vbp vcp--> ldo_ea --VG--> ldo_pass --+-----------+-- VOUT
                  |  ldo_hold: VG at VIN until        ^   ^      |          |           |
                  |  IBIAS and VIN are up             |   |      +- Cc, Rz -+      ldo_cout
                  +-----------------------------------|---|------+                (100 pF)
                                      VREF (0.6 V) ---+   | FB                      :
                                                          +------- Cff ------------------+ joined by the host
                                                          |                         :    |
                                  TRIM[4:0] --> ldo_trim_mux <-- tap[31:0] -- ldo_divider <-- VSENSE
```

| Block | Kind | Contents |
|---|---|---|
| ldo_pass | xschem, drawn | sg13_hv_pmos, 1200 um by 0.5 um in 120 fingers of 10 um, in four rows of 30 |
| ldo_ea | xschem, drawn | folded cascode with a PMOS input pair, 40 uA tail, wide-swing cascode load, clamp capacitors on the cascode sources |
| ldo_bias | xschem, drawn | IBIAS diode, PMOS reference, wide-swing cascode bias generators for vcn and vcp |
| ldo_hold | xschem | start-up hold with an undervoltage stack, which keeps VG at VIN and the amplifier's NMOS cascodes off until IBIAS flows and the trim switches can pass FB |
| ldo_miller | xschem, drawn | Cc of 9 pF (two cap_cmim units of 54.7 um) in series with Rz of about 7.8 kOhm (rppd, 1 by 30.27 um) from VG to VOUT, and Cff of 1 pF (one cap_cmim unit of 26 um) from VSENSE to FB |
| ldo_divider | xschem, generated, drawn | rppd string of 30 kOhm (40 uA at 1.2 V) in 244 identical units with 32 taps, typed out by xschem/ldo_divider.tcl |
| ldo_trim_mux | xschem, generated, drawn | 5-level NMOS switch tree, input stages and inverters on an internal rail, pin pulls, typed out by xschem/ldo_trim_mux.tcl |
| ldo_cout | xschem, generated, drawn | 16 cap_cmim units of 6.25 pF, typed out by xschem/ldo_cout.tcl |
| ldo | SPICE | spice/ldo.spice: the leaves, and the estimated wire loads between them on VG, FB and VOUT |

## Layout

Each drawn leaf has a short Magic script in layout/ that places the PDK's devices from Magic's own device generators and wires them by hand-written coordinates. Every script but ldo_ea.tcl shares the procedures of layout/paint.tcl: a rectangle with its corners snapped to the 5 nm grid, a via, a tie ring and one generated cell for each device size. `make layout` writes the GDS into build/gds, and `make layout-png` (layout/png.py) draws the pictures below from it. Magic writes rppd without its EXTBlock layer, so layout/extblock.py adds it over every resistor body after Magic has written the GDS.

| Cell | Area | What the layout keeps |
|---|---|---|
| ldo_ea | 31,883 um² | input pair common centroid in two rows (ABBA over BAAB) in one well at the tail, sinks, load and cascodes in interdigitated ABBA rows with dummies, a guard ring round each group |
| ldo_bias | 4,347 um² | one row for each polarity with the reference in the centre and dummies at the ends |
| ldo_pass | 2,525 um² | four rows of 30 fingers in one NWell tied to VIN by a ring, source and drain straps on Metal3 and Metal4 into buses up to TopMetal1, a gate bus that reaches every finger from both ends |
| ldo_miller | 10,862 um² | the MIM's bottom plates on vz between Cc and Rz, so VG sees only the top plates, and Cff's bottom plate on VSENSE, so FB sees only its top plate |
| ldo_cout | 74,427 um² | 4 by 4 MIM units, top plates on VOUT and bottom plates on GND, a substrate ring |
| ldo_divider | 7,312 um² | 244 identical rppd units in one orientation in eight rows, a dummy at each end of each row, the four units of a tap step side by side, every tap on metal to the cell's edge |
| ldo_trim_mux | 34,612 um² | the switch tree in five columns with tie bars between them, the rail and input stages in one row for each polarity, the long pull and reference stacks beside the pins |

Every port, and every cascode source and mirror drain of the amplifier (ts, tail, f1, f2, d1, l1, l2), carries a label in the top cell, so testbenches probe the same nets on the schematic and on the extracted netlist. Every N+ area outside a well lies within 20 um of a substrate tie (LU.b).

Magic extracts one device for each finger, so the pass device comes out as 120 PSP instances, the amplifier as 99 and each two-finger switch of the multiplexer as two. layout/merge_fingers.tcl merges identical fingers (same model, length, finger width and nets) into one device with ng and the summed width and junction areas and perimeters, and keeps every capacitor. `make layout` writes build/extracted/ldo_pass_merged.spice, ldo_ea_merged.spice, ldo_bias_merged.spice and ldo_trim_mux_merged.spice, and every configuration simulates these four leaves on them through signoff's `extracted` key. The merged pass device gives the same drain current and gate capacitance as the 120 fingers at tt, and the merged multiplexer and amplifier gave the same trim and load-step figures as Magic's netlists in about three quarters of the CPU time (runs/extraction.md). tests/merge.test checks the merge on small netlists.

Magic writes `pre_layout=0` on every MOS it extracts, which takes the model's own estimate of the gate's overlap and fringe capacitance out, and its extraction of this kit adds almost none of it back: the merged pass device has 48.7 fF of wiring from VG to VOUT, where the switch removes 141 fF of gate-drain capacitance at VG = 2.9 V. The merge therefore writes `pre_layout=1` on every MOS, which keeps the model's estimate beside Magic's wiring and counts only the poly-to-Metal1 fringe twice. runs/extraction.md gives the gate capacitances both ways (`make gate-caps`), and doc/failures/extracted-rows-without-gate-overlap.md what the old switch hid.

Magic gives each rppd body of the divider a net of its own that only capacitors reach, 260 floating nets coupled to the taps and to VSENSE. A body sits at its own part of its resistor's voltage, so layout/split_couplings.tcl moves each body's capacitors onto its resistor's two terminals, half to each, and signoff/ldo.toml simulates that netlist (build/extracted/ldo_divider_split.spice). The script ties each body to its resistor from Magic's own device records (flat.ext beside the extraction), and stops where a body cannot be tied to exactly one resistor. With Magic's netlist, transients of the whole macro stopped on a time step too small (doc/failures/timestep-with-extracted-divider.md). tests/split.test checks the split.

| ldo_ea | ldo_bias | ldo_pass |
|---|---|---|
| ![ldo_ea](doc/layout/ldo_ea.png) | ![ldo_bias](doc/layout/ldo_bias.png) | ![ldo_pass](doc/layout/ldo_pass.png) |

| ldo_miller | ldo_cout | ldo_divider |
|---|---|---|
| ![ldo_miller](doc/layout/ldo_miller.png) | ![ldo_cout](doc/layout/ldo_cout.png) | ![ldo_divider](doc/layout/ldo_divider.png) |

| ldo_trim_mux |
|---|
| ![ldo_trim_mux](doc/layout/ldo_trim_mux.png) |

## Pins

| Pin | Level | Use |
|---|---|---|
| VIN | 2.7 to 3.6 V | supply, source and body of the pass device |
| GND | 0 V | ground and substrate |
| VOUT | 1.2 V | regulated output, 0.1 to 10 mA. The host may add at most 30 pF beside the macro's own 100 pF |
| VSENSE | 1.2 V | top of the divider; join it to VOUT at the load |
| VREF | 0.6 V | reference, drives one MOS gate |
| IBIAS | about 0.8 V | sinks the 5 uA bias current |
| TRIM4 to TRIM0 | 0 or VIN | trim code, static. Open pins read 16, the untrimmed code. A higher code gives a higher output |

The kit states no gate rating above 3.3 V. At 3.6 V input and 125 C, settled at 1 mA, no gate-source or gate-drain voltage in the macro exceeds 3.14 V (row gate_stress). At 3.6 V and -40 C with fast transistors, the gate of MN_A4 in the TRIM4 input stage settles above the 3.3 V rating, because only leakage holds its node (see the open items). While the hold is asserted with IBIAS absent, the pass device is off with VIN across its gate and drain, and other devices see more than 3.3 V too (see the open items).

## Power-up and power-down

Below the supply at which the hold takes the gate (about 1.09 V at tt, 1.39 V at slow and 0.53 V at fast on a 1 ms ramp), nothing drives VG, but the amplifier's cascodes are already held off, so VOUT rises only to 0.16 V at tt, 0.33 V at slow and 0.01 V at fast. VOUT returns to 0 V when the hold takes the gate, and stays there until the hold lets go at 2.13 V of VIN at tt, 2.34 V at slow and 1.90 V at fast, once IBIAS flows and the trim switches can pass FB. VOUT then rises under the loop, following VREF. These figures come from scratch runs of the 1 ms cycle on the schematic. The powercycle testbench ramps the supply up and down in 100 us and in 1 ms with VREF and IBIAS present, and row powercycle_peak holds the peak of VOUT over both cycles, falls included, to 1.32 V.

## Results

The table below is build/signoff/ldo/spec/table.md as `signoff run signoff/ldo.toml` wrote it in `bash .ci/run` on a clean clone of commit defdca6 (2026-12-26), which ended SIGNOFF OPEN: every row is met except loadstep_peak, which is listed in signoff/pending and marked out of reach. In every row the seven drawn leaves (ldo_pass, ldo_ea, ldo_bias, ldo_miller, ldo_cout, ldo_divider, ldo_trim_mux) are their extracted layouts, capacitance only, with the MOS leaves on their merged netlists with the gate overlap kept and the divider on its split netlist, and ldo_hold is a schematic with estimated wire loads. signoff words the status of each row whose testbench includes ldo_hold "on the schematic" for that reason, and "met" where the testbench holds drawn leaves only (dropout, the trim pins, the path resistance and the multiplexer's gates). The model row compares the Verilog-A model, with its parameters taken from block runs of the same netlist, against the whole macro on transistors. "Where" names the corner (tt: 3.3 V, 25 C; slow: ss, 2.7 V, -40 C, wcs resistors and capacitors; fast: ff, 3.6 V, 125 C, bcs) and the settings that gave the worst figure; "sample" marks a mismatch sample.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim at 0.1 and 10 mA over the input and temperature ranges | at least 1.182, at most 1.218 | 1.1991 | V | fast temp=125 vdd=3.6 | 1.1991 | 1.1996 | met on the schematic |
| Output after trim with mismatch at 0.1 and 10 mA over the input and temperature ranges | at least 1.182, at most 1.218 | 1.2025 | V | fast temp=-40 vdd=3.6 sample 7 | 1.1977 | 1.2025 | met on the schematic |
| Untrimmed output error at 25 C, 3.3 V and 1 mA, with mismatch | at most 3 | 0.2547 | % | slow temp=-40 vdd=2.7 sample 5 | 0.001 | 0.2547 | met on the schematic (stretch) |
| Trim range below the untrimmed output | at least 5 | 6.0411 | % | slow | 6.0411 | 6.0504 | met on the schematic |
| Trim range above the untrimmed output | at least 5 | 6.4556 | % | tt | 6.4556 | 6.4652 | met on the schematic |
| Largest output step between adjacent trim codes | at most 0.5 | 0.46826 | % | slow | 0.46234 | 0.46826 | met on the schematic |
| PSRR at 1 kHz and 10 mA | at least 45 | 62.526 | dB | fast temp=125 | 62.526 | 72.797 | met on the schematic |
| PSRR at 100 kHz and 10 mA | at least 20 | 25.027 | dB | slow temp=125 | 25.027 | 33.283 | met on the schematic |
| Undershoot for a 0.1 to 10 mA load step with 1 us edges | at most 150 | 127.06 | mV | slow temp=125 | 72.053 | 127.06 | met on the schematic |
| Loop phase margin at 0.1 and 10 mA | at least 45 | 68.469 | deg | fast iload=0.0001 temp=-40 | 68.469 | 121.39 | met on the schematic |
| Pass-device dropout at 10 mA, 2.7 V at its source, gate at 0.4 V | at most 300 | 69.583 | mV | slow | 69.583 | 69.583 | met |
| Input current less the load current | at most 120 | 117.29 | uA | tt | 117.27 | 117.29 | met on the schematic |
| Untrimmed output after power-up at the design centre | at least 1.182, at most 1.218 | 1.1994 | V | tt | 1.1994 | 1.1994 | met on the schematic |
| Untrimmed output after power-up lies inside the trim range | at least 1.14, at most 1.26 | 1.1992 | V | slow | 1.1992 | 1.1994 | met on the schematic |
| Model against transistors, PSRR at 100 kHz and 10 mA | at most 3 | 0.0259 | dB | fast temp=-40 vdd=3.6 | 0.0183 | 0.0259 | met on the schematic |
| Peak of VOUT during power-up | at most 1.32 | 1.2313 | V | slow | 1.1994 | 1.2313 | met on the schematic |
| Peak of VOUT after the falling load edge | at most 1.32 | 1.3288 | V | fast | 1.283 | 1.3288 | missed on the schematic |
| Least saturation headroom of any mirror device through the load step | at least 0 | 15.618 | mV | fast sample 7 | 15.618 | 40.748 | met on the schematic |
| Least saturation headroom of any mirror device through the load step at ss, 2.7 V and 125 C | at least 0 | 1.992 | mV | slow temp=125 sample 4 | 1.992 | 6.9275 | met on the schematic |
| Peak of VOUT while the supply rises and falls in 100 us and in 1 ms with the reference and bias present | at most 1.32 | 1.2316 | V | slow | 1.2209 | 1.2316 | met on the schematic |
| Untrimmed output once the supply is up after each ramp | at least 1.14, at most 1.26 | 1.1992 | V | slow | 1.1992 | 1.1994 | met on the schematic |
| Code read from open trim pins, at power-up and after the tester lets go | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met |
| Code read after the tester drives the pins and lets go | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met |
| Resistance from the selected tap to FB at the corner supply | at most 3 | 2.3112 | kOhm | slow | 0.98088 | 2.3112 | met |
| Largest gate voltage of any multiplexer device once the supply is up | at most 3.3 | 3.1878 | V | fast | 2.0203 | 3.1878 | met |
| Largest gate-source or gate-drain voltage of any device in the macro, settled at 1 mA | at most 3.3 | 3.1405 | V | fast | 1.967 | 3.1405 | met on the schematic |
| Loop phase margin at 0.1 mA with the largest host capacitance allowed on VOUT | at least 45 | 63.545 | deg | fast chost=30p iload=0.0001 temp=-40 | 63.545 | 74.338 | met on the schematic |
| Undershoot for the 0.1 to 10 mA load step with the largest host capacitance allowed on VOUT | at most 150 | 128.66 | mV | slow chost=30p temp=125 | 72.55 | 128.66 | met on the schematic |

The phase-margin rows load VOUT with a resistor of 1.2 V over the load current. With a constant-current load of 10 mA at -40 C, the phase margin falls below 45 degrees at the slow corner and with fast transistors and worst-case passives, which fails the specification (see the open items).

Every testbench that needs the whole macro's operating point (psrr, loadstep, loop, iq, mirrors, the macro deck of the model testbench and both starts of each trim run) starts Newton from the guesses in benches/nodeset.inc, straight lines in the supply and the temperature fitted over the three corners, and ngspice takes the optran ramp of benches/optran.inc (every source ramped over 20 us and settled for 20 us more) only where Newton fails. In that run Newton failed from the guesses in 3 of the 32 mirrors runs and 5 of the 108 trim runs, all at ss and -40 C with a mismatch sample, and those took the ramp (signoff noted it for the mirrors testbench). The model testbench's block deck has no guesses and took the ramp at 10 of its 12 settings. runs/operating_point.md compares the two ways on the same netlists. The load-step, loop and 100 kHz PSRR figures agree to the fifth digit, the 1 kHz PSRR at slow and -40 C to the third, and the trim outputs are 90 to 140 uV higher, because the ramp left the hold's node hn unsettled and VOUT was still creeping by a few uV a microsecond when the old settling check took it as settled.

The same CI run signed off every drawn leaf. Each of the seven analog configurations ended SIGNOFF PASS, with zero DRC errors and an LVS match for every cell that it lists, from its extracted layouts, ldo_ea, ldo_bias, ldo_pass and ldo_trim_mux on their merged netlists:

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| ldo_ea.toml | DC gain of the amplifier biased by ldo_bias, at 1 mA | at least 60 dB | 67.4 dB | fast |
| ldo_bias.toml | least headroom of the amplifier's sinks and loads through a current step | at least 0 mV | 25.8 mV | fast |
| ldo_pass.toml | dropout of the drawn pass device at 10 mA, 2.7 V at its source, gate at 0.4 V | at most 300 mV | 95.7 mV | slow, 125 C |
| ldo_miller.toml | zero 1/(2π·Rz·Cc) | 1.8685 to 2.7059 MHz | 1.8700 MHz | slow |
| ldo_cout.toml | capacitance at 1 MHz | at least 109.97 pF | 110.13 pF | slow |
| ldo_divider.toml | largest step between adjacent taps, also with 8 mismatch samples | at most 0.5 % | 0.433 % | slow, with mismatch |
| ldo_trim_mux.toml | largest path resistance from the selected tap to FB at 2.7 V | at most 3 kOhm | 2.33 kOhm | slow |

The largest distance from an N+ area to a substrate tie is 13.1 um in ldo_ea, 6.37 um in ldo_bias and 12.75 um in ldo_trim_mux (LU.b, at most 20 um), the other four leaves have no N+ Activ outside NWell, and no leaf breaks a wide-metal spacing rule. The drawn areas are 2,525 um² (ldo_pass), 31,883 um² (ldo_ea), 4,347 um² (ldo_bias), 10,862 um² (ldo_miller), 74,427 um² (ldo_cout), 7,312 um² (ldo_divider) and 34,612 um² (ldo_trim_mux). Every planted fault was caught: the input pair's well tied to VIN (ldo_ea) and a divider tap taken from the wrong unit (ldo_divider) by LVS, the pass device's finger width typed as 1 um (120 um over its 120 fingers, in the schematic and the layout) by the dropout rows of ldo_pass.toml and ldo.toml, and four Miller units typed where there are two, which double Cc, by the zero row of ldo_miller.toml and the 100 kHz PSRR row of ldo.toml.

## Run time

The clean-clone CI run of commit 02f9bf9, the last that changed more than documents, took 37.7 minutes wall and 214.2 CPU minutes (212.2 user, 2.0 system) on this 8-core machine and gave the same results table as the run of defdca6. A second sign-off shared the machine at a lower priority for most of it, as it did for the run of defdca6 (44.3 minutes wall, 254.8 CPU minutes). The run of ab2d909, with the machine to itself, took 41.0 minutes wall and 242.4 CPU minutes, and stopped on the one trim run that defdca6 mended (doc/failures/trim-start-from-guesses-at-cold.md). The CPU time of one workload moved by a sixth from run to run here. The clean-clone CI run of f22c2b5, which changed documents only, took 35.0 minutes wall and 217.0 CPU minutes (214.9 user, 2.1 system) with the machine to itself, and gave the same results table.

This machine runs the same work about 2.9 times slower than the one that measured the last release. The second sign-off was `signoff run signoff/ldo.toml -j 8` on a clone of the release's commit b5c99c9: it took 336.1 CPU minutes of user time here, where that release's README gives 118.5 CPU minutes for the same configuration. On this machine the configuration now takes 196 to 235 CPU minutes against the release's 336, 30 to 42 percent less, although it adds the row mirror_margin_hot (8 runs) and the divider's split netlist (about a fifth more time in each run that holds it). Both runs are still above the 30 minutes and about 130 CPU minutes that CI aims at, and the item stands in signoff/pending.

| Step | Wall, 02f9bf9 | CPU, 02f9bf9 | Wall, ab2d909 | CPU, ab2d909 |
|---|---|---|---|---|
| `make sim` on the clean clone (netlists, layouts, extractions, start-up at tt) | 250 s | 253 s | 267 s | 270 s |
| trim procedure and testbench arithmetic tests (tcltest, 337 cases) | 29 s | 29 s | 31 s | 31 s |
| signoff/ldo.toml | 1,697 s | 11,771 s | 1,866 s | 13,395 s |
| signoff/ldo_ea.toml | 22 s | 52 s | 23 s | 54 s |
| signoff/ldo_bias.toml | 17 s | 52 s | 18 s | 58 s |
| signoff/ldo_pass.toml | 22 s | 50 s | 24 s | 50 s |
| signoff/ldo_miller.toml | 19 s | 42 s | 22 s | 42 s |
| signoff/ldo_cout.toml | 17 s | 38 s | 13 s | 34 s |
| signoff/ldo_divider.toml | 18 s | 48 s | 17 s | 52 s |
| signoff/ldo_trim_mux.toml | 164 s | 507 s | 172 s | 549 s |

The time of each testbench of signoff/ldo.toml in the run of defdca6, from the first and last file that each run wrote in its run folder (one ngspice thread a run, so it is a run's wall time, lengthened by the shared machine). The AC testbenches (loop, psrr) write their files only at the end and read short.

| Testbench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| trim | 108 | 67 | 120.1 |
| mirrors | 32 | 102 | 54.5 |
| loadstep | 15 | 124 | 31.1 |
| model | 12 | 71 | 14.1 |
| startup | 3 | 236 | 11.8 |
| trimrange | 3 | 207 | 10.4 |
| powercycle | 3 | 171 | 8.5 |
| trimpins | 3 | 102 | 5.1 |
| gates | 3 | 57 | 2.9 |
| loop | 18 | 4 | 1.3 |
| iq | 1 | 45 | 0.8 |
| psrr | 6 | 3 | 0.3 |
| dropout | 1 | below 1 | 0.0 |
| all 13 testbenches | 208 | | 260.8 |

## Behavioural model

model/ldo.va is a small-signal Verilog-A model of the loop, compiled by `make model` with OpenVAF into build/model/ldo.osdi. The model testbench benches/model.tcl is a command testbench of signoff/ldo.toml. At the corner, supply and temperature of its run it finds the whole macro's operating point at 10 mA, holds each block at that point in a block testbench (the amplifier with its bias and hold, the pass device, the Miller network with the feed-forward capacitor, the divider with the trim multiplexer, the output capacitor) and turns their admittances into the model's parameters. It then prints psrr_model_db, psrr_transistor_db and psrr_delta_db at 100 kHz, and row model_psrr holds the difference to 3 dB. Both operating points are found once and kept as nodesets for the AC runs. tests/model.test checks the extraction on linear blocks with known values in tests/cases/model.

`make records` runs the model testbench at 0.1, 1 and 10 mA, at -40 and 125 C and at each corner, and writes runs/model_records.md with the model's PSRR and output impedance from 10 Hz to 100 MHz beside the transistors' PSRR.

## Curves

The pictures in doc/curves are drawn by `make -j 3 curves`. The target runs the testbenches below with `signoff sim`, one core each, into folders under build/curves, and doc/curves.py then draws each picture from the small text files that the testbenches write into their run folders. The script runs in build/plotvenv, which the target creates with matplotlib from PyPI. Below each picture are the commands of its runs, the netlist (transistors, with the cells that signoff/ldo.toml draws extracted, capacitance only, and ldo_hold a schematic; doc/curves.py reads the list from that file) and the commit of the tree, marked -dirty if the tree had changes. CI does not redraw the pictures, so you commit them after a run.

| Picture | Testbench | Where | What it shows |
|---|---|---|---|
| doc/curves/psrr.png | psrr | tt, 0.1 and 10 mA | PSRR from 100 Hz to 10 MHz |
| doc/curves/loop.png | loop | tt, 0.1 and 10 mA | loop gain and phase, with the crossover and the phase margin marked |
| doc/curves/loadstep.png | loadstep | slow and fast, 125 C | VOUT and the load current at both edges of the 0.1 to 10 mA step |
| doc/curves/trimrange.png | trimrange | tt | VOUT at 1 mA against the trim code |
| doc/curves/startup.png | startup | tt | VIN and VOUT of the power-up with supply, reference and bias ramped together in 10 us |
| doc/curves/powercycle.png | powercycle | tt | VIN and VOUT through the 100 us and the 1 ms power cycles |
| doc/curves/model.png | model | tt, 0.1 and 10 mA | PSRR of the Verilog-A model beside the transistors', and the model's output impedance |

The load step is drawn at the corners of the worst undershoot (slow, 125 C) and the worst peak (fast) in the results table. Row loadstep_peak is judged at each corner's own temperature only, and at slow and 125 C the peak reaches 1.345 V (the run of commit b1508f0 drawn here).

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), xschem, Magic, ngspice with the PDK's OSDI models, OpenVAF, tclsh with tcltest, a Python with the klayout module (`$PYTHON_EXE`), and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make netlists` | builds the leaf netlists in build/netlist from the xschem schematics |
| `make gds` | draws the seven drawn leaves with Magic into build/gds and extracts nothing, which is how the planted layout faults are built |
| `make layout` | draws the seven drawn leaves with Magic into build/gds and writes the merged extractions of ldo_pass, ldo_ea, ldo_bias and ldo_trim_mux and the divider's split extraction into build/extracted |
| `make layout-png` | redraws the layout pictures in doc/layout from build/gds |
| `make model` | compiles model/ldo.va with OpenVAF into build/model/ldo.osdi |
| `make records` | runs the model testbench over load, corner and temperature and writes runs/model_records.md |
| `make gate-caps` | runs benches/gate_caps.sp, the pass device's gate capacitance with and without the model's overlap, beside its extracted wiring |
| `make iq-branches` | runs the iq testbench at tt and then benches/iq_branches.sp, the quiescent current of each block |
| `make sim` | builds the netlists and layouts, then powers the macro up at the typical corner and prints the start-up figures |
| `make -j 3 curves` | runs the testbenches of the curves and redraws the pictures in doc/curves |
| `make test-trim` | runs the tcltest suite of the trim procedure and of the testbench arithmetic |
| `make test` | the test command: netlists, layouts, the model, the tcltest suite and `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | installs what is missing, runs `make sim` in the clean tree as a newcomer would, then `make test`, and prints signoff/pending and the count of passed and failed steps |

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/ldo.toml | models | every row of the specification and the project's own rows on the whole macro, with every drawn leaf extracted, the model against the transistors, and the two planted circuit faults |
| signoff/ldo_ea.toml | analog | DRC, LVS and extraction of ldo_ea, ldo_bias and ldo_miller, with the amplifier and the bias on their merged netlists, the amplifier's DC gain (at least 60 dB) loaded by the pass device and the Miller network, the rules of ldo_ea, and the planted layout fault of the input pair's well |
| signoff/ldo_bias.toml | analog | DRC, LVS and extraction of ldo_bias, ldo_ea and ldo_miller, with the bias and the amplifier on their merged netlists, the least headroom of the sinks and loads that vcn and vcp bias through a step of the amplifier's branch currents, and the rules of ldo_bias |
| signoff/ldo_pass.toml | analog | DRC, LVS and the merged extraction of ldo_pass, its dropout at 10 mA with the gate at 0.4 V and 2.7 V at its source (at most 300 mV, at -40 C and 125 C at every corner), its rules, and the planted finger-width fault |
| signoff/ldo_miller.toml | analog | DRC, LVS and extraction of ldo_miller (the Miller network and the feed-forward capacitor) and ldo_cout, the Miller network's zero 1/(2π·Rz·Cc) from an AC testbench (within the 1.8685 to 2.7059 MHz that the loop rows were signed off with), its rules, and the planted Miller-unit fault |
| signoff/ldo_cout.toml | analog | DRC, LVS and extraction of ldo_cout, its capacitance at 1 MHz at the slow corner (at least the 109.97 pF of the schematic there), and its rules |
| signoff/ldo_divider.toml | analog | DRC, LVS and extraction of ldo_divider, the largest step between adjacent taps (at most 0.5 % of the tap voltage, also with 8 mismatch samples), its rules, and the planted layout fault of a tap taken from the wrong unit |
| signoff/ldo_trim_mux.toml | analog | DRC, LVS and the merged extraction of ldo_trim_mux with the drawn divider, the path resistance from the selected tap to FB at 2.7 V (at most 3 kOhm over codes 0, 1, 7, 15, 16, 24, 30 and 31), and its rules |

The rules testbench of each analog configuration runs layout/rules.py on the cell's GDS. The script measures the largest distance from N+ Activ outside NWell to a contacted substrate tie, which the kit's rule LU.b limits to 20 um, and counts the pairs of facing lines that break the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. ldo_pass, ldo_miller, ldo_cout and ldo_divider have no N+ Activ outside NWell, so their configurations run it with `--no-nplus`, which prints that area in place of the distance, and hold the area to zero. Its figures do not depend on the corner. You can run it on any GDS with one top cell, for example `$PYTHON_EXE layout/rules.py build/gds/ldo_ea.gds`, and it is tested by tests/rules.test on layouts drawn by tests/cases/rules_cases.py.

The testbenches of ldo_ea.toml and ldo_bias.toml take the Miller network and the feed-forward capacitor from the drawn ldo_miller, and the pass device and the output capacitor from benches/passload.inc, which holds the PDK's devices at the sizes of ldo_pass and ldo_cout, so no ideal source stands between blocks.

While you work on a block, run one testbench at one corner, for example `signoff sim signoff/ldo.toml loadstep --corner tt -j 2`.

Some decks and configurations are not part of the sign-off and are run by hand, and their results are kept under runs/:

| File | What it does |
|---|---|
| benches/muxfloor.sp | sweeps VIN on the divider and trim multiplexer alone and prints the lowest supply down to which the selected path stays below 3 kOhm and passes FB within 1 mV (the floor that the start-up hold's undervoltage stack is set against). Arithmetic in benches/muxfloor.meas, tested by tests/muxfloor.test |
| benches/release.sp | ramps VIN in 1 ms and prints the supply at which the hold lets go, the peak of VOUT and the settled output. Arithmetic in benches/release.meas, tested by tests/release.test |
| runs/crossings.toml | the crossings of the corners, recorded in runs/crossings.md |
| runs/mismatch.toml | start-up with 30 mismatch samples at the slow corner, recorded with the mirror and loop samples in runs/mismatch.md |
| benches/gate_caps.sp | the gate-drain and gate-source capacitance of one finger and of the merged pass device with `pre_layout=0` and `=1`, beside the extracted cell (`make gate-caps`, recorded in runs/extraction.md). Arithmetic in benches/gate_caps.meas, tested by tests/gate_caps.test |
| benches/iq_branches.sp | the quiescent current of each block from its devices' terminal currents, at 0.1 and 10 mA (`make iq-branches`, recorded in runs/quiescent_branches.md). benches/iq_branches.tcl writes its save and sum lines, benches/handrun.tcl runs it on a signoff run's header and cells. Arithmetic in benches/iq_branches.meas, tested by tests/iq_branches.test |

## Trim procedure

The tester finds the code at 25 C, 3.3 V and 1 mA and holds it over supply, temperature and load. The package `ldotrim` in trim/ does the search.

```tcl
lappend auto_path trim
package require ldotrim
ldotrim::configure -instrument readVout   ;# a command that sets the code and returns VOUT in volts
set code [ldotrim::search]                ;# binary search over five bits, then both neighbours
ldotrim::verify $code                     ;# reads the code again against 1.2 V +/- 0.5%
```

| Option | Default | Meaning |
|---|---|---|
| -instrument | none | command called with the code, returning one reading in volts |
| -target | 1.2 | target output in volts |
| -minimum, -maximum | 0.9, 1.5 | readings outside this range are refused |
| -tolerance | 0.5 | tester limit of `verify`, in percent of the target |

`search` and `verify` stop with an error coded `LDOTRIM` and a kind (MISSING, GARBLED, RANGE, NOTRISING, LIMIT, INSTRUMENT, USAGE) on a missing or garbled reading, on a reading outside the possible range, on codes whose outputs do not rise with the code and on a code outside the tester limit. In the trim testbench (benches/trim.tcl) the instrument is ngspice, driven through one pipe for each run. The testbench starts a transient from the operating point that Newton finds from the guesses of benches/nodeset.inc, and then pauses and resumes it at each new code, reading VOUT every microsecond until two readings agree within 10 uV, because an operating point at each code alone would not show that the output has settled.

## Open items

Everything not met is listed in signoff/pending, which CI prints. In short:

- The peak of VOUT after the falling load edge is 1.329 V at the fast corner and 1.345 V at ss, 2.7 V and 125 C (not a row setting), with every drawn leaf extracted and the gate overlap kept, above the 1.32 V kept for the 1.2 V devices on the rail. Seven attempts, each with its run, and the analysis that shows the row out of reach within the quiescent-current limit are in runs/loadstep_peak.md, and the row carries `out_of_reach` in signoff/ldo.toml. The analysis of the peak itself is in doc/failures/overshoot-peak-fast.md. The feed-forward capacitor has since freed cold phase margin and undershoot that a smaller Cc could spend on the peak, which has not been tried.
- The CI run takes 35 to 44 minutes wall and 214 to 255 CPU minutes on the 8-core machine that measured it, above the 30 minutes and about 130 CPU minutes aimed at, on a machine that runs the release's own sign-off 2.9 times slower than the one that measured it (see "Run time").
- While the hold is asserted with IBIAS absent and VIN at 3.6 V, the pass device is off with its gate at VIN and its drain at 0 V, and 14 devices see more than 3.3 V across a gate. The gates testbench judges only the released state. The datasheet tells you to apply IBIAS with VIN.
- With a constant-current load of 10 mA at -40 C in place of the loop testbench's resistor, the phase margin is 41.9 degrees at the slow corner and 37.9 degrees at ff, 3.6 V with worst-case passives (scratch runs of the loop testbench with every drawn leaf extracted).
- At 3.6 V and -40 C with fast transistors, the gate of MN_A4 in the TRIM4 input stage charges to 3.38 V in about 10 s through the subthreshold current of MN_IN4 (a scratch transient of the input stage alone, its rail held at the macro's 2.93 V). The gates and trim-pins testbenches do not reach that state (see the datasheet).
- Not built yet, and listed as such: the enable mode with its five rows, the drawn start-up hold, the assembled macro with its LEF and its own configuration, and the regulation rows (load and line regulation, line transient, output noise).

The design review, with the test or run that covers each finding, is in doc/design_review.rst. Each design failure met so far has a short note in doc/failures/.
