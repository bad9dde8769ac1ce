# LieTrimLdo datasheet

LieTrimLdo is a linear regulator hard macro for IHP SG13G2. It supplies a 1.2 V core rail with 0.1 to 10 mA from a 2.7 to 3.6 V input at -40 to 125 C. The output capacitor is 100 pF of cap_cmim inside the macro, so your chip needs no external capacitor on the rail. A 5-bit trim code on pins sets the output to 1.2 V within ±1.5% once a tester has found the code for the die.

## Design

A common-source sg13_hv PMOS of 1200 um by 0.5 um passes the load current from VIN to VOUT. A folded-cascode error amplifier with a PMOS input pair compares the divided output on FB with the 0.6 V reference and drives the pass device's gate (VG). A Miller capacitor of 9 pF in series with 8 kOhm from VG to VOUT sets the loop's crossover near 3 MHz. The feedback divider is a 30 kOhm rppd string whose 32 taps near its midpoint are selected by a 5-level NMOS switch tree, so each code moves the output by at most 0.47%. A feed-forward capacitor of 1 pF from VSENSE to FB puts a zero near 8 to 10 MHz, above the crossover, so FB follows a fast drop of the output without the divider's delay. It makes the undershoot of a fast load step about 24 mV shallower and adds about 11 degrees of phase margin at light load. It has no DC path, so the trim and the output accuracy do not see it.

The bias network takes the host's 5 uA and builds wide-swing cascode mirrors with their own cascode bias generators. Their margins keep every mirror of the amplifier in saturation through a 0.1 to 10 mA load step with 1 us edges at every corner, with mismatch. The mirrors are sized by Pelgrom area, so their current mismatch stays within what the trim takes up. A start-up hold keeps VG at VIN and the amplifier's NMOS cascodes off until IBIAS flows and VIN is high enough for the trim switches to pass FB.

Small MIM clamp capacitors sit on the amplifier's cascode source nodes, each to its own rail (0.49 pF on the tail cascode, 0.15 pF on each folding node, 0.22 pF on each load cascode). Note what they do not do. Measured with and without them at the fast corner with mismatch, they change no mirror's headroom by more than the spread of the samples, through load edges from 1 us to 100 ns, a 100 ns supply step from 3.6 to 2.7 V and supply glitches with 1 ns edges. A clamp within the folding pole's budget holds its node for about a nanosecond, while a load edge faster than about 1 us makes a folded branch slew and lose its current for 40 to 250 ns, and larger clamps made the headroom worse. The mirrors leave saturation on such faster edges with or without the clamps. The measurements are in runs/clamps.md.

Every device is sg13_hv. Every leaf but the start-up hold is drawn in Magic and simulated extracted in every result below, with the fingers of each MOS leaf merged and the model's own gate overlap kept, because Magic's extraction of this kit does not add the overlap back. The hold is a schematic with estimated wire loads.

| ldo_pass, 2,525 um² | ldo_ea, 31,883 um² | ldo_bias, 4,347 um² |
|---|---|---|
| ![ldo_pass](layout/ldo_pass.png) | ![ldo_ea](layout/ldo_ea.png) | ![ldo_bias](layout/ldo_bias.png) |

| ldo_miller, 10,862 um² | ldo_divider, 7,312 um² | ldo_trim_mux, 34,612 um² |
|---|---|---|
| ![ldo_miller](layout/ldo_miller.png) | ![ldo_divider](layout/ldo_divider.png) | ![ldo_trim_mux](layout/ldo_trim_mux.png) |

| ldo_cout, 74,427 um² |
|---|
| ![ldo_cout](layout/ldo_cout.png) |

The pictures are drawn by `make layout-png` from the GDS that `make layout` writes.

### Pass-device straps

Extraction is capacitance only, so the resistance of the pass device's straps is not in the simulated dropout. From the PDK's sheet resistances at 25 C (SG13G2 Process Specification, section 2.13) and the drawn geometry, the path from the VIN label to a finger is 175 mOhm on average and 318 mOhm to the farthest finger, and the path from a finger to the VOUT label 175 mOhm on average and 310 mOhm at the farthest. With the 10 mA spread over the 120 fingers, each side acts as about 36 mOhm in series, so the straps add 0.72 mV to the dropout at 25 C and 0.97 mV at 125 C, beside the 69.6 mV of the dropout row.

The PDK gives current-density limits for 11 years at 105 C only (SG13G2 Process Specification, section 2.15). The straps were held to half of those limits at 125 C, which covers Black's law with a current exponent of 2 and an activation energy up to 0.9 eV. That halving is the design's own assumption.

| Part at 10 mA | Current density | Limit held to |
|---|---|---|
| row straps, Metal3 and Metal4 (4.57 um) | 0.27 mA/um | 1 mA/um |
| buses with all 10 mA at one end, TopMetal1 (6 um) | 1.03 mA/um | 7.5 mA/um |
| buses with all 10 mA at one end, Metal3 to Metal5 (6 um) | 0.21 mA/um | 1 mA/um |
| finger strips, Metal1 0.3 um and Metal2 0.2 um | 0.17 mA at most | 0.18 mA (Metal1), 0.3 mA (Metal2) |
| Via2, 11 cuts a strip | 15 uA a cut | 0.2 mA a cut |

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | input, source and body of the pass device |
| GND | ground | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated rail, 0.1 to 10 mA |
| VSENSE | input | 1.2 V | top of the divider. Join it to VOUT at the load |
| VREF | input | 0.6 V | reference. It drives one MOS gate, so no DC current flows |
| IBIAS | input | about 0.8 V | sinks the 5 uA bias current |
| TRIM4 to TRIM0 | inputs | 0 or VIN | static trim code, referred to VIN. Open pins read 16 |

Drive the trim pins from your input-supply domain (a fuse bank or a test register), so the code is valid while VIN rises. TRIM4 has a weak pull-up and TRIM3 to TRIM0 weak pull-downs of about 0.1 uA each.

## Operating conditions

| Parameter | Condition | Value |
|---|---|---|
| Input voltage | | 2.7 to 3.6 V |
| Temperature | | -40 to 125 C |
| Load current | | 0.1 to 10 mA |
| Reference | through up to 10 kOhm | 0.6 V |
| Bias current | into IBIAS | 5 uA |
| Host capacitance on VOUT | beside the macro's own 100 pF | 30 pF at most |

The loop is compensated for the macro's own 100 pF. With 30 pF of host capacitance the phase margin at 0.1 mA and the undershoot of a 0.1 to 10 mA step still meet their limits (the two host-capacitance rows of the results). Larger host capacitance lowers the light-load phase margin, so keep decoupling on the rail within 30 pF and place it close to VOUT.

The phase-margin rows hold with a resistive load of 1.2 V over the load current. With a constant-current load of 10 mA at -40 C, the phase margin falls below 45 degrees at the slow corner and with fast transistors and worst-case passives, which fails the specification's 45 degrees.

## Quiescent current

The macro draws its quiescent current from VIN through four blocks, and the divider's 40 uA from VOUT through the pass device. The table gives each block's share at tt (3.3 V, 25 C), from the terminal currents of its own devices (`make iq-branches` on commit b1508f0, every leaf but the hold extracted, recorded in runs/quiescent_branches.md). The bias branch counts the 5 uA that the host sends into IBIAS, because the bench draws it from VIN.

| Block | 0.1 mA load | 10 mA load |
|---|---|---|
| Error amplifier (ldo_ea), 40 uA tail and two 10 uA output branches | 61.9 uA | 61.9 uA |
| Bias (ldo_bias), with the 5 uA into IBIAS | 10.5 uA | 10.5 uA |
| Start-up hold (ldo_hold), released | 4.3 uA | 4.3 uA |
| Trim multiplexer (ldo_trim_mux), rail, inverters and pin pulls at code 16 | 0.2 uA | 0.2 uA |
| Feedback divider (ldo_divider) | 40.4 uA | 40.4 uA |
| Sum | 117.29 uA | 117.27 uA |
| Input current less the load current (row quiescent_current) | 117.29 uA | 117.27 uA |

## Results

The figures below come from `signoff run signoff/ldo.toml` in the CI run of commit defdca6 (a clean clone, `bash .ci/run`, 2026-12-26). In every row the seven drawn leaves are their extracted layouts (capacitance only), with the model's gate overlap kept on every extracted MOS, and the start-up hold is a schematic with estimated wire loads; rows whose testbench holds only drawn leaves say so in the last column. "Worst" is the worst figure over the corners and the settings that the row names, and "Where" gives the corner (tt: 3.3 V, 25 C; slow: ss, 2.7 V, -40 C, wcs resistors and capacitors; fast: ff, 3.6 V, 125 C, bcs) and the settings that gave it. A row with a sample number ran with 8 fixed-seed mismatch samples.

| Row | Limit | Worst | Unit | Where | Status | From |
|---|---|---|---|---|---|---|
| Output after trim at 0.1 and 10 mA over the input and temperature ranges | at least 1.182, at most 1.218 | 1.1991 | V | fast temp=125 vdd=3.6 | met | transistors, every leaf but ldo_hold extracted |
| Output after trim with mismatch at 0.1 and 10 mA over the input and temperature ranges | at least 1.182, at most 1.218 | 1.2025 | V | fast temp=-40 vdd=3.6 sample 7 | met | transistors, every leaf but ldo_hold extracted |
| Untrimmed output error at 25 C, 3.3 V and 1 mA, with mismatch | at most 3 | 0.2547 | % | slow temp=-40 vdd=2.7 sample 5 | met (stretch) | transistors, every leaf but ldo_hold extracted |
| Trim range below the untrimmed output | at least 5 | 6.0411 | % | slow | met | transistors, every leaf but ldo_hold extracted |
| Trim range above the untrimmed output | at least 5 | 6.4556 | % | tt | met | transistors, every leaf but ldo_hold extracted |
| Largest output step between adjacent trim codes | at most 0.5 | 0.46826 | % | slow | met | transistors, every leaf but ldo_hold extracted |
| PSRR at 1 kHz and 10 mA | at least 45 | 62.526 | dB | fast temp=125 | met | transistors, every leaf but ldo_hold extracted |
| PSRR at 100 kHz and 10 mA | at least 20 | 25.027 | dB | slow temp=125 | met | transistors, every leaf but ldo_hold extracted |
| Undershoot for a 0.1 to 10 mA load step with 1 us edges | at most 150 | 127.06 | mV | slow temp=125 | met | transistors, every leaf but ldo_hold extracted |
| Loop phase margin at 0.1 and 10 mA | at least 45 | 68.469 | deg | fast iload=0.0001 temp=-40 | met | transistors, every leaf but ldo_hold extracted |
| Pass-device dropout at 10 mA, 2.7 V at its source, gate at 0.4 V | at most 300 | 69.583 | mV | slow | met | transistors, drawn leaves only, all extracted |
| Input current less the load current | at most 120 | 117.29 | uA | tt | met | transistors, every leaf but ldo_hold extracted |
| Untrimmed output after power-up at the design centre | at least 1.182, at most 1.218 | 1.1994 | V | tt | met | transistors, every leaf but ldo_hold extracted |
| Untrimmed output after power-up lies inside the trim range | at least 1.14, at most 1.26 | 1.1992 | V | slow | met | transistors, every leaf but ldo_hold extracted |
| Model against transistors, PSRR at 100 kHz and 10 mA | at most 3 | 0.0259 | dB | fast temp=-40 vdd=3.6 | met | model and transistors, every leaf but ldo_hold extracted |
| Peak of VOUT during power-up | at most 1.32 | 1.2313 | V | slow | met | transistors, every leaf but ldo_hold extracted |
| Peak of VOUT after the falling load edge | at most 1.32 | 1.3288 | V | fast | missed, out of reach | transistors, every leaf but ldo_hold extracted |
| Least saturation headroom of any mirror device through the load step | at least 0 | 15.618 | mV | fast sample 7 | met | transistors, every leaf but ldo_hold extracted |
| Least saturation headroom of any mirror device through the load step at ss, 2.7 V and 125 C | at least 0 | 1.992 | mV | slow temp=125 sample 4 | met | transistors, every leaf but ldo_hold extracted |
| Peak of VOUT while the supply rises and falls in 100 us and in 1 ms with the reference and bias present | at most 1.32 | 1.2316 | V | slow | met | transistors, every leaf but ldo_hold extracted |
| Untrimmed output once the supply is up after each ramp | at least 1.14, at most 1.26 | 1.1992 | V | slow | met | transistors, every leaf but ldo_hold extracted |
| Code read from open trim pins, at power-up and after the tester lets go | at least 16, at most 16 | 16 |  | tt | met | transistors, drawn leaves only, all extracted |
| Code read after the tester drives the pins and lets go | at least 16, at most 16 | 16 |  | tt | met | transistors, drawn leaves only, all extracted |
| Resistance from the selected tap to FB at the corner supply | at most 3 | 2.3112 | kOhm | slow | met | transistors, drawn leaves only, all extracted |
| Largest gate voltage of any multiplexer device once the supply is up | at most 3.3 | 3.1878 | V | fast | met | transistors, drawn leaves only, all extracted |
| Largest gate-source or gate-drain voltage of any device in the macro, settled at 1 mA | at most 3.3 | 3.1405 | V | fast | met | transistors, every leaf but ldo_hold extracted |
| Loop phase margin at 0.1 mA with the largest host capacitance allowed on VOUT | at least 45 | 63.545 | deg | fast chost=30p iload=0.0001 temp=-40 | met | transistors, every leaf but ldo_hold extracted |
| Undershoot for the 0.1 to 10 mA load step with the largest host capacitance allowed on VOUT | at most 150 | 128.66 | mV | slow chost=30p temp=125 | met | transistors, every leaf but ldo_hold extracted |

The output peak after the falling load edge misses its 1.32 V limit at the fast corner (1.329 V), and reaches 1.345 V at ss, 2.7 V and 125 C, which is not a row setting. Three kinds of change were tried (the Miller capacitor, its zero resistor and the pass-device width, in runs/loadstep_peak.md), and each that lowered the peak below 1.32 V cost the cold phase margin or the undershoot, so the row is shown out of reach with its best figure. Circuits on the rail must tolerate this peak for a short time after a fast load release (see the load step curve).

## Trim procedure

The code is found once for each die at 25 C, 3.3 V and a 1 mA load, and then held over supply, temperature and load. A higher code gives a higher output. Code 16 is the untrimmed mid-code, and one code moves the output by at most 0.47%.

1. Power the macro up with VREF, IBIAS and a 1 mA load, and drive all five trim pins from VIN-referred levels.
2. Search the code with the `ldotrim` package in trim/. It reads VOUT at each code through a command that you supply.
3. Verify the code that it returns, then burn it into your fuses or register.

```tcl
lappend auto_path trim
package require ldotrim
ldotrim::configure -instrument readVout   ;# sets the code, waits, returns VOUT in volts
set code [ldotrim::search]                ;# binary search over five bits, then both neighbours
ldotrim::verify $code                     ;# reads the code again against 1.2 V +/- 0.5%
```

| Option | Default | Meaning |
|---|---|---|
| -instrument | none | command called with the code, returning one reading in volts |
| -target | 1.2 | target output in volts |
| -minimum, -maximum | 0.9, 1.5 | readings outside this range are refused |
| -tolerance | 0.5 | tester limit of `verify`, in percent of the target |

`search` and `verify` stop with an error coded `LDOTRIM` and a kind (MISSING, GARBLED, RANGE, NOTRISING, LIMIT, INSTRUMENT, USAGE) on a missing or garbled reading, a reading outside the possible range, codes whose outputs do not rise with the code, and a code outside the tester limit. Allow the output to settle after each new code before reading it. The trim testbench waits 4 us after each code and then reads VOUT every microsecond until two readings agree within 10 uV.

## Power-up and power-down

While VIN rises, the start-up hold keeps VG at VIN, so the pass device stays off and VOUT stays at 0 V. Below the supply at which the hold takes the gate (about 1.1 V at tt, 1.4 V at slow and 0.5 V at fast), nothing drives VG, and VOUT can rise to a few hundred millivolts (0.16 V at tt, 0.33 V at slow, 0.01 V at fast on a 1 ms ramp) before it returns to 0 V. The hold lets go once IBIAS flows and VIN has passed 1.9 to 2.4 V, depending on the corner, and VOUT then rises under the loop to 1.2 V. Start-up waits for VREF and IBIAS, in either order.

When VIN falls, the hold takes the gate again and VOUT falls with the load. Over the 100 us and 1 ms power cycles of the powercycle testbench, VOUT never exceeds 1.32 V.

These levels come from scratch runs of the 1 ms cycle on the schematic. The peaks during power-up and power cycles in the results come from the transistors with every leaf but the hold extracted.

## Gate rating at 3.6 V

The PDK gives sg13_hv devices a 3.3 V gate rating (PMOS at L of 0.5 um or more, NMOS at 0.6 um or more) and states no rating above 3.3 V. With the macro running at 3.6 V, 125 C and 1 mA, no gate-source or gate-drain voltage in the macro and no multiplexer gate exceeds 3.3 V (the two gate-voltage rows of the results). The trim inverters run from an internal rail about 0.7 V below VIN for this reason.

At 3.6 V and -40 C with fast transistors, the gate of MN_A4 in the TRIM4 input stage settles above the 3.3 V rating, because only leakage holds its node. With TRIM4 high, the input NMOS (MN_IN4) keeps charging the node by its subthreshold current above the internal rail less a threshold, and when cold the junction leakage that discharges it is too small to hold it down. The node takes about 10 s to get there, so no transient testbench reaches it, and in an operating point with the 1 TOhm shunt from every node to ground that the testbenches add, ngspice puts it near 2.2 V (a scratch transient of the input stage alone, its rail held at the macro's 2.93 V and without the shunt, and a scratch operating point of the whole macro with every drawn leaf extracted, both at ff, 3.6 V and -40 C).

While the hold is asserted, the pass device is off with its gate at VIN and its drain at 0 V. If VIN stands at 3.6 V with IBIAS absent, that puts 3.41 to 3.60 V across the gate of the pass device and of 13 other devices (a scratch run of the gates testbench at the fast corner with the core extracted). Apply IBIAS with VIN, or keep VIN at 3.3 V or below until IBIAS is present.

## Behavioural model

model/ldo.va is a small-signal Verilog-A model of the loop for system simulation. `make model` compiles it with OpenVAF into build/model/ldo.osdi, which you load with `pre_osdi` in ngspice. It has the ports VIN, GND, VOUT and VREF and models:

- the amplifier as gm_ea into r_ea, whose far end follows VIN by a_vin, with its output capacitance to ground and to VIN,
- the Miller capacitor cc with its series resistor rz,
- the pass device as gm_pass and gds_pass about its operating point, with C_gs, C_gd and its drain capacitance to VIN,
- the divider ratio beta and its resistance r_div, the source resistance r_fb and capacitance c_fb at FB, and c_out,
- the supply into FB through the trim multiplexer, as a conductance g_fb_vin and a capacitance c_fb_vin from a rail that follows VIN with the time constant tau_rail,
- the feed-forward capacitor c_ff from VOUT to FB.

The model testbench (benches/model.tcl) takes every parameter from block runs of the transistors at the corner, supply and temperature of its run, with every leaf but the hold extracted, and compares the model's PSRR at 100 kHz and 10 mA with the whole macro's. The model row of the results holds the difference to 3 dB over the input and temperature ranges at every corner.

runs/model_records.md gives the model's PSRR and output impedance from 10 Hz to 100 MHz at 0.1, 1 and 10 mA, at each corner and at -40 and 125 C, beside the transistors' PSRR from the same runs (`make records`). The model has no internal poles of the amplifier, so above a few MHz it departs from the transistors.

Over the 18 settings of those records, the model's PSRR lies within 1.0 dB of the transistors' from 10 Hz to 1 MHz, within 3.3 dB at 10 MHz and within 2.7 dB at 100 MHz (`make records` on commit b1508f0).

## Curves

Every picture names the `signoff sim` runs that made it and the commit that was simulated. They are drawn by `make -j 3 curves` (doc/curves.py). All of them come from the transistors with every leaf but the hold extracted, except model.png, whose solid lines come from the model.

![Supply rejection](curves/psrr.png)

![Loop gain](curves/loop.png)

![Load step](curves/loadstep.png)

![Trim transfer](curves/trimrange.png)

![Start-up](curves/startup.png)

![Power cycles](curves/powercycle.png)

![Model against transistors](curves/model.png)

## What the macro does not contain

The macro has no clocked logic, so it has no digital view and no place-and-route flow. The reference, the bias current source and any fuses or registers that hold the trim code are the host's. The macro has no output current limit, thermal shutdown or power-good output.
