Design review
=============

The plan of the regulator was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan at the worst corners and reported only faults they could show. A second reading of the plan and the specification added three cases (S1 to S3). The first circuit and the plan for the drawn core were then reviewed the same way (C1 to C4, D1 to D5), and so were the plans for the whole macro drawn and for the enable mode, with a reading of the released macro (E1 to E5, F1 to F3). The release with seven drawn leaves was read again as netlists and waveforms and run with the kit's model switch for extracted devices set both ways (G1 to G5), and the changes to the plan that followed were reviewed by reading (H1 to H5). The table keeps each finding with the fix taken and the test or run that covers it. Rows of signoff/ldo.toml are named by their row name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Load step 0.1 to 10 mA in 1 us at ff and at ss, 125 C: undershoot estimated at 137 to 205 mV against 150 mV.
     - binding row at risk
     - The 40 uA divider doubles as the light-load bleeder, and the divider Thevenin of 7.5 kOhm with a mux path below 3 kOhm keeps the FB pole above 50 MHz. In simulation the plain Miller loop still gave 176 mV at tt and 125 C, so a 40 uA tail with 30 uA sinks was taken, and an rppd of 8 kOhm in series with a Cc of 9 pF adds a left-half-plane zero (failure notes "Undershoot at hot corners" and "Phase margin when cold").
     - row undershoot at every corner, -40 C and 125 C
   * - R2
     - The falling edge of the same step overshoots towards 1.41 V.
     - device stress on the 1.2 V rail
     - Same bandwidth measures as R1. The loadstep testbench prints the peak of VOUT after the falling edge.
     - row loadstep_peak. It is unmet at the fast corner and listed in signoff/pending
   * - R3
     - At power-up the Miller capacitor pulls VG down with VOUT, the pass device turns on near 1.3 V and VOUT follows VIN until the mux switches conduct. An open IBIAS pin leaves VOUT at VIN.
     - start-up peak
     - A hold in ldo_bias pulls VG to VIN and turns off the NMOS cascodes of the amplifier until a mirror of IBIAS carries current and an undervoltage stack conducts. A supply-derived pull-up keeps the hold asserted with IBIAS open.
     - rows startup_peak and function_corners, with late IBIAS and late VREF cases in the startup testbench
   * - R4
     - PSRR at 100 kHz at ss, 125 C, 2.7 V and 10 mA is near 20 dB, because GBW falls as the devices warm.
     - binding row at risk
     - GBW is budgeted at 125 C. No adaptive bias is used, because it would change the amplifier with load.
     - rows psrr_1k and psrr_100k at every corner, -40 C and 125 C
   * - R5
     - Phase margin at 0.1 mA at the fast corner is 41 to 47 degrees once the FB pole, the folding clamps, the load mirror and the right-half-plane zero are counted.
     - binding row at risk
     - FB pole above 50 MHz, folding clamps of 0.15 pF, 0.14 mA in the pass device at the lightest load. The series resistor of R1 adds a left-half-plane zero near 2.2 MHz. The worst case turned out to be cold, where the input pair's gm is highest, so the row also runs at -40 C.
     - row phase_margin at 0.1 and 10 mA, every corner, -40 C and 125 C
   * - R6
     - At ff, 125 C, 3.6 V and 0.1 mA the light-load gate sits near VIN - 0.4 V, above the top of a load stack with 0.25 V overdrive.
     - mirrors leave saturation
     - Load overdrive near 0.13 V, cascodes in weak inversion, wide-swing cascode gates from the bias network. The vcp diode splits the stack so that ML and MLC keep equal headroom at ff, 125 C and 0.1 mA.
     - row mirror_margin (mirrors testbench, at each corner through the load step)
   * - R7
     - Device saturation voltages cannot be read from an extracted netlist, and a failed read would void the loadstep run.
     - testbench cannot measure
     - The mirrors testbench has its own deck and compares node voltages with the saturation voltages of the operating point. Labels on every cascode source and mirror drain go into the layout.
     - mirrors testbench
   * - R8
     - DRC and LVS of the drawn core are never judged by a configuration of kind models.
     - required check missing
     - Each drawn cell gets a configuration of kind analog (signoff/ldo_ea.toml, signoff/ldo_bias.toml) with the three corners, DRC, LVS and one row on the block. Their testbenches list both drawn cells and load the amplifier with the pass device and output capacitor as kit devices, so every cell of the row is drawn.
     - rows ea_dc_gain and bias_headroom, the drc and lvs checks, and the planted layout fault pair_well_to_vin
   * - R9
     - Double injection at FB would need a probe inside the macro.
     - testbench cannot measure
     - The VSENSE pin carries the top of the divider, and the loop testbench puts its probe between VOUT and VSENSE outside the macro.
     - row phase_margin on the real ``ldo``
   * - R10
     - At VIN = 3.6 V a trim inverter sees 3.6 V between gate and source, above the 3.3 V the PDK states.
     - device rating exceeded
     - L of 0.5 um (PMOS) and 0.6 um (NMOS) for every device that can see more than 3 V. The mux inverters run from a rail one PMOS diode below VIN, and each TRIM pin enters through an NMOS gated by that rail. Two cascodes in the start-up hold (MH6, MHSC) keep its switches under 3.3 V once it releases.
     - rows trim_gate_stress and gate_stress (gates testbench, every MOS of the macro at every corner)
   * - S1
     - At ss and -40 C with VREF and IBIAS present, VIN passing slowly through 1.3 to 2 V: a hold that senses only IBIAS has released, the mux rail cannot pass a 0.6 V tap, and the loop turns the pass device fully on.
     - start-up peak
     - The hold also waits for an undervoltage stack built like the mux rail and a switch, so it releases only once the mux can pass FB. Its resistor is an rppd, so the release tracks the mux over the resistor corners too: 1.87 V at ff and 125 C to 2.32 V at ss and -40 C (2.29 to 2.41 V over eight mismatch samples there), in scratch supply ramps of the whole macro on the schematic. That is below the supply at which the mux path reaches its 3 kOhm (2.22 to 2.55 V in benches/muxfloor.sp, run by hand), but the path conducts and the loop stays stable there. The trim testbench powers up at 2.7 V with mismatch, so a release too high shows there as 0 V.
     - powercycle testbench, rows powercycle_peak and powercycle_output, also run by hand at ff, -40 C and ss, 125 C
   * - S2
     - A host rail of 300 pF on VOUT at 0.1 mA and 125 C moves the output pole to 0.75 MHz and leaves about 34 degrees of phase margin.
     - misuse with no warning
     - The host may add at most 30 pF on VOUT. At ff, -40 C and 0.1 mA the phase margin is 56.1 degrees with none, 52.9 degrees with 30 pF and 51.1 degrees with 50 pF (`signoff sim loop --corner fast` on the schematic, Cc 9 pF with 8 kOhm). The undershoot at ss, 2.7 V and 125 C rises with it, to 148.9 mV at 30 pF, which sets the limit. The start-up was not run with a host capacitance.
     - rows phase_margin_host and undershoot_host (loop and loadstep with 30 pF on VOUT)
   * - S3
     - A keeper on an open TRIM pin can hold code 31 against a 0.1 uA pull-down after the tester lets go.
     - wrong code with open pins
     - The input stage has no keeper. MN_A pulls down against a small mirror of the rail reference, so nothing holds a released pin.
     - rows open_trim_pins and released_trim_pins (trimpins testbench)
   * - C1
     - At ss, -40 C and wcs passives, with VIN ramped to 2.7 V in 1 ms and VREF and IBIAS present, VOUT peaked at 1.47 V near VIN = 1.48 V.
     - overstress of the 1.2 V rail at power-up
     - MH4, which holds vcn low while the hold is asserted, took its gate from a branch that needs two thresholds of VIN, so below 1.5 V the amplifier could pull VG down once the trim switches began to conduct. MH7, a 2/2 um NMOS with its gate on the hold node, now holds vcn from one threshold of VIN (doc/failures/peak-on-slow-supply-ramp.md). Note that while the hold is asserted at 3.6 V with IBIAS absent, the pass device is off with its drain at 0 V and its gate at VIN, and 14 devices see more than 3.3 V across a gate, MH7 among them. This stands in signoff/pending as hold-gate-stress.
     - powercycle testbench with a 1 ms cycle at every corner (rows powercycle_peak and powercycle_output), the crossings in runs/crossings.md and 30 samples of benches/release.sp in runs/mismatch.md
   * - C2
     - The undershoot was 148.3 mV at ss and 125 C, and 148.9 mV with 30 pF of host capacitance, before any layout capacitance.
     - binding row at risk once drawn
     - The load mirror was shortened to 150/1.5 um, which halves the gate capacitance on d1, and the undershoot fell to 140.5 mV and 140.8 mV on the schematic. Attempts and runs are in runs/undershoot.md.
     - rows undershoot and undershoot_host, with ldo_ea and ldo_bias extracted
   * - C3
     - The mirrors testbench read saturation voltages by device name, which extraction renames.
     - testbench cannot measure
     - benches/mirrors.tcl finds each mirror device in ngspice's expanded listing by its gate net and the two nets of its channel, in either order, and saves the saturation voltage of every instance it finds. A device that is not found stops the testbench with no figure. Tests in tests/mirrors.test.
     - row mirror_margin with the core extracted, and the bias_headroom row of signoff/ldo_bias.toml, which uses the same finder
   * - C4
     - Cc was one cap_cmim of 77.4 um square, above the largest MIM of the PDK.
     - cannot be drawn
     - Cc is two cap_cmim units of 54.7 um square in parallel, as repeated instances.
     - spice/ldo.spice
   * - D1
     - Mirror headroom was judged against the saturation voltages of the light-load operating point, while the falling edge raises the load current and its saturation voltage.
     - the distinguishing technique unchecked during the step
     - The margin is now taken point by point through the transient from the saturation voltage saved with each node. This showed -4.4 mV on ML2 at the fast corner, which was mended by widening the load cascodes and shortening the load mirror (doc/failures/mirror-headroom-through-the-step.md).
     - row mirror_margin
   * - D2
     - The vcn and vcp diodes MB4 and MB6 were far below Pelgrom size.
     - the technique fails under mismatch
     - MB4 is 2.5/20 um (50 um²) and MB6 9.1/5.7 um (52 um²), at W/L values that keep the sinks and the load stack centred.
     - row mirror_margin with 8 fixed-seed samples at each corner, and 30 samples at the slow corner in runs/mismatch.md
   * - D3
     - A passive crossing cannot be set with ``at``.
     - the planned remedy cannot run
     - The crossings ran from runs/crossings.toml, which holds the crossings as corners and which no CI step reads. A passive crossing that missed a row would get a small configuration of its own in signoff/.
     - runs/crossings.md
   * - D4
     - CI time grows past its aim with the drawn core, the analog configurations and the faults.
     - cost
     - The mirrors testbench runs 45 us and the loadstep testbench 60 us instead of 100 us, the operating-point ramp settles for 20 us after the supply is up instead of 40 us, the model testbench finds each operating point once and keeps it as nodesets for its AC runs, and the faults aim at short testbenches (the dropout operating point, the 100 kHz rejection and the layout's LVS). The time of the CI run is given in the README.
     - the CI run that the README's results table names
   * - D5
     - A block's analog configuration cannot judge it alone when its testbench needs other blocks.
     - row cannot run as planned
     - Each analog configuration lists the drawn cells that its testbench needs. The amplifier's and the bias network's testbenches take the Miller network from the drawn ldo_miller, and the pass device and the output capacitor are kit devices in benches/passload.inc at the sizes of ldo_pass and ldo_cout, so no ideal source stands between blocks.
     - signoff/ldo_ea.toml and signoff/ldo_bias.toml
   * - E1
     - With EN low the hold stays asserted, and its gate branch through RH (3.0 uA at tt, 7.7 uA at the fast corner) and its reference through RA (1.1 to 2.7 uA) keep drawing current, against a 1 uA shutdown limit.
     - blocks a row of the enable mode
     - For the enable mode: VG held at VIN by a PMOS driven from a static level of the EN stage, with RH, RA and the undervoltage stack cut.
     - row shutdown_current, with the enable mode
   * - E2
     - With EN low, IBIAS keeps MB1 and MB5 conducting through vbn, and pulling vbn to GND would put 3.4 to 3.6 V across their gates at 3.6 V.
     - blocks a row of the enable mode
     - For the enable mode: vbn and vcn clamped near 0.35 V, IBIAS taken through RF with the pin below 1.2 V, and ldo_hold gains the port vcp.
     - rows shutdown_current and disabled_gate_stress, with the enable mode
   * - E3
     - Magic extracts the pass device as 120 PSP instances, which would add about a third to every run of signoff/ldo.toml and take CI past its limit on a 2-core machine.
     - CI cost
     - ldo_pass is signed off and simulated on a netlist of the project's own, in which layout/merge_fingers.tcl merges the identical fingers into one device with the summed junction areas and keeps every wiring capacitance (tests/merge.test). Each configuration's run time is given in the README.
     - signoff/ldo_pass.toml (``extracted`` key), the CI run that the README names
   * - E4
     - The whole-macro undershoot row would run slow at -40 C and miss the worst case, ss at 125 C.
     - margin lost unseen
     - For the assembled macro: its undershoot row runs with ``at = {temp = [125]}``, and with the 30 pF host case where the run time allows.
     - the row of the macro's own configuration, with the assembled macro
   * - E5
     - With EN high and IBIAS open the hold stays asserted indefinitely and 14 gates see 3.41 to 3.60 V.
     - gate rating
     - For the enable mode: the protective levels are driven whenever the hold is asserted, whatever asserted it. Listed in signoff/pending until then.
     - row disabled_gate_stress, with the enable mode
   * - F1
     - The datasheet gives no load regulation, line regulation, line transient or output noise.
     - a user cannot compare the macro
     - For the assembled macro: project rows load_regulation, line_regulation, line_transient and output_noise, each from its own testbench.
     - those rows, with the assembled macro
   * - F2
     - ``make sim`` on a fresh clone stopped because the sim target did not build the layouts that signoff/ldo.toml names.
     - a user cannot run the macro
     - ``make sim`` and ``make`` build the layouts, and .ci/run runs ``make sim`` first, in the clean clone, before anything else is built.
     - .ci/run
   * - F3
     - The clamp capacitors on the cascode source nodes changed no measured figure, at the 1 us load edge or at 100 ns.
     - the specification's technique not shown to work
     - The clamps were measured with and without, and at four times and at about seventy times their size, through load edges of 1 us to 100 ns, a 100 ns supply step and 1 ns supply glitches at the fast corner with 8 samples. Every loss of saturation is a branch that slews for 40 to 250 ns, while a clamp within the folding-pole budget holds its node for about 1 ns, and larger clamps made the margin worse. No edge exists at which the clamps make the difference, so no row or fault was added for one, the clamps stay at their built sizes, and the datasheet says what they do and do not do.
     - runs/clamps.md, row mirror_margin at the 1 us edge
   * - G1
     - Every extracted MOS was simulated with the kit's ``pre_layout=0``, which removes the model's gate overlap, while Magic's extraction adds almost none of it back: the merged pass device has 48.7 fF of wiring from VG to VOUT, against 63 fF of gate-drain capacitance with the switch and 204 fF without it at VG = 2.9 V. With the overlap kept the undershoot at ss and 125 C was 153.3 mV against 150 mV, and the cold light-load phase margin fell from 59.6 to 54.3 degrees.
     - binding row missed once the extraction is honest
     - layout/merge_fingers.tcl writes ``pre_layout=1`` on every MOS of every merged netlist, and every leaf with MOS devices (ldo_pass, ldo_ea, ldo_bias, ldo_trim_mux) is simulated through signoff's ``extracted`` key on its merged netlist, in signoff/ldo.toml and in its own configuration. The undershoot was recovered by a feed-forward capacitor of 1 pF from VSENSE to FB in ldo_miller (runs/undershoot.md). Failure note "Extracted rows without the gate's overlap capacitance".
     - tests/merge.test, rows undershoot and undershoot_host, runs/extraction.md
   * - G2
     - The same CI run cost 125 CPU minutes on one machine and 204 on another of the same kind, before the enable mode and the assembled macro add rows.
     - CI cost
     - Operating points from an initial guess typed into each testbench where it converges at every corner, with the ramp kept as the fallback, and settling that stops once the output is shown settled. Every run still finds its own trim code.
     - runs/operating_point.md, CI's wall and CPU time in the README. The run time is still above its aim and stands in signoff/pending
   * - G3
     - ldo.toml runs ngspice with KLU, which stops a .noise analysis, so an output-noise row could not run.
     - a planned row cannot run
     - For the assembled macro: the noise testbench puts ``option sparse`` in its control section before ``noise``.
     - row output_noise, with the assembled macro
   * - G4
     - The macro has no output current limit. VOUT shorted to ground through 1 Ohm from 1 mA draws 0.13 to 0.24 A from VIN, through straps sized for 10 mA.
     - a hazard the user must be told of
     - For the assembled macro: a testbench measures the short-circuit current at the three corners, and the datasheet states it under its absolute ratings with the straps' current density. A current limit is later work.
     - the datasheet's absolute ratings, with the assembled macro
   * - G5
     - Row mirror_margin ran slow only at -40 C, while the load mirror has the least headroom at ss, 2.7 V and 125 C: 0.51 mV over the 8 samples once the gate overlap was kept.
     - the specification's technique could fail unseen
     - Row mirror_margin_hot runs the mirrors testbench at slow and 125 C with 8 samples, and each change to the load step was checked against it. With the feed-forward capacitor the least headroom there is 1.99 mV (sample 4), on the load mirror's output device, in the CI run of commit defdca6.
     - row mirror_margin_hot
   * - H1
     - Making the searches cheaper cannot pay for the rows still to come, because every trim run repeats the same search, and sharing one search for each sample would save the most.
     - CI cost
     - Not taken, because testbenches share no results. The operating points and settling are made cheaper (G2), and the budget is measured where CI runs.
     - CI's wall and CPU time in the README
   * - H2
     - Most load-step levers had no room: a narrower pass device and other values of Rz made the undershoot worse, a quarter more tail current cost about 12 degrees of the cold margin, and 2.7 uA of the quiescent limit is free.
     - binding row without a way back
     - The feed-forward capacitor was taken. It gave 24 mV of undershoot and 11 to 13 degrees of cold margin, needs no current, and left Cc, Rz and row miller_zero as they were.
     - rows undershoot, undershoot_host, phase_margin_host, miller_zero; runs/undershoot.md
   * - H3
     - Magic's flat extraction of the assembled macro would bring back the divider's 260 floating resistor-body nets, which the leaf's netlist moved to ground, so the macro's row and ldo.toml would stand on different bases and up to 4 mV added by routing would pass unseen.
     - margin lost unseen
     - One script splits each rppd body's couplings equally between its resistor's two terminals, for the leaf's netlist now and for the assembled macro's later.
     - the macro's undershoot row, with the assembled macro
   * - H4
     - A predictive trim search that reads code 16, predicts the code and reads its neighbours would drop the check that outputs rise with the code, so a defective part could trim and verify.
     - a defective part passes the tester
     - Not taken. The binary search stays, which stops with NOTRISING on such a part.
     - test search-3.1 of the trim procedure (tests/cases/glitch.txt)
   * - H5
     - A feed-forward capacitor sized to put its zero at the crossover (3 to 5 pF) raises the loop gain near 3 MHz, costs 8 to 19 degrees of cold margin, and steers the input pair far enough to empty the load mirror's diode branch.
     - a met row lost, mirrors out of saturation
     - The capacitor is 1 pF, with its zero near 8 to 10 MHz, and the mirrors run at ss and 125 C as well (G5).
     - rows phase_margin, phase_margin_host, mirror_margin_hot
   * - I1
     - A 10 mA current-sink load at -40 C leaves under 45 degrees of phase margin, and MN_A4's gate (TRIM4 input) charges above 3.3 V at ff, 3.6 V, -40 C.
     - specification missed unseen
     - None yet, see the datasheet.
     - signoff/pending
