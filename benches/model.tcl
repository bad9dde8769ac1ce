# Model testbench

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model ldo.osdi]

    # Frequencies in Hz: conductances are read at the low one, capacitances
    # and the compared rejection at the high one
    variable lowFrequency 100
    variable highFrequency 100e3

    # Bench sources as in benches/pins.inc
    variable referenceVoltage 0.6
    variable referenceResistance 10e3

    variable defaultLoad 10e-3
    variable sweep {10 100e6}
}

proc model::say {message} {
    puts stderr "model: $message"
}

proc model::stop {message} {
    puts stderr "model: FAILED, $message"
    exit 1
}

# Read one setting of the sign-off run
proc model::setting {name {default {}}} {
    set key SIGNOFF_$name
    if {[info exists ::env($key)] && $::env($key) ne ""} {
        return $::env($key)
    }
    if {$default ne ""} {
        return $default
    }
    error "$key is not set"
}

# Run a deck in batch mode and collect the values that it echoes
# Every value is echoed as "model: NAME = NUMBER". A value that is missing,
# not a number or not finite is an error, as is a run that ngspice ends
# with an error.
proc model::simulate {folder name text expected} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    # Run in the folder, where wrdata writes its files
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {
        exec ngspice -b $deck >& $log
    } message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^model: ([A-Za-z_0-9]+) = (\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    if {$failed && [dict size $values] < [llength $expected]} {
        error "ngspice stopped on $name.sp: [lindex [split [string trim $message] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice reported on $name.sp: [string trim $line]"
        }
    }
    foreach key $expected {
        if {![dict exists $values $key]} {
            error "$name.sp gave no value for $key (see $name.log)"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name.sp gave \"$value\" for $key"
        }
    }
    return $values
}

# Find a deck's operating point once and keep it as nodesets
# Each AC run would otherwise find the operating point again, and the
# macro needs a slow transient for it. The deck's netlist runs alone, its
# node voltages are written with wrnodev, and the deck then starts from
# them as .nodeset lines, which its own operating point confirms.
# Each entry of controls is a list of control lines to try, in order, until
# one finds the operating point.
proc model::settle {folder name text controls} {
    set netlist [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]
    if {$netlist eq ""} {
        error "the $name deck has no control section"
    }
    set nodes [file join $folder $name.ic]
    file delete $nodes
    set tried 0
    foreach control $controls {
        if {$tried > 0} {
            say "$name operating point: trying [join $control {; }]"
        }
        incr tried
        if {![catch {simulate $folder ${name}_op [join [list $netlist ".control" {*}$control "op" \
                "wrnodev $name.ic" "echo \"model: nodes = 1\"" ".endc" ".end"] \n] nodes} message]} {
            break
        }
        say "$name operating point: $message"
        file delete $nodes
        if {$tried == [llength $controls]} {
            error $message
        }
    }
    if {![file readable $nodes]} {
        error "the $name deck wrote no node voltages"
    }
    set channel [open $nodes r]
    set lines [split [read $channel] \n]
    close $channel
    set nodesets {}
    foreach line $lines {
        if {[regexp {^\.ic\s+(.*)$} $line -> rest]} {
            lappend nodesets ".nodeset $rest"
        }
    }
    if {[llength $nodesets] == 0} {
        error "the $name deck's node voltages are empty"
    }
    set channel [open [file join $folder $name.nodeset] w]
    puts $channel [join $nodesets \n]
    close $channel
    return [string map [list "\n.control" "\n.include $name.nodeset\n.control"] $text]
}

# Echo lines for ngspice, one a value
proc model::echoes {names} {
    set lines {}
    foreach name $names {
        lappend lines "echo \"model: $name = \$&$name\""
    }
    return $lines
}

# Macro testbench: operating point, then supply rejection
proc model::macroDeck {header netlist top vdd load guesses} {
    variable root
    variable highFrequency
    variable sweep
    return [join [list \
        "* Regulator on transistors" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        ".include \"[file join $root benches pins.inc]\"" \
        [expr {$guesses ? ".include \"[file join $root benches nodeset.inc]\"" : ""}] \
        "" \
        "Vin vin 0 dc $vdd ac 1" \
        "Xdut vin 0 vout vout vref ibias trim4 trim3 trim2 trim1 trim0 ldo" \
        "Rload vout 0 [expr {1.2 / $load}]" \
        "" \
        ".control" \
        "op" \
        "let vg0 = v(xdut.vg)" \
        "let vout0 = v(vout)" \
        "let fb0 = v(xdut.fb)" \
        "let vin0 = v(vin)" \
        {*}[echoes {vg0 vout0 fb0 vin0}] \
        "ac dec 10 [lindex $sweep 0] [lindex $sweep 1]" \
        "let rejection = db(v(vin)) - db(v(vout))" \
        "wrdata transistor_psrr.txt rejection" \
        "meas ac psrr find rejection at=$highFrequency" \
        {*}[echoes psrr] \
        ".endc" \
        ".end"] \n]
}

# Echo lines for the real and imaginary parts of AC values
# Each pair is a name and an expression at one frequency, such as
# {ea_out_low i(vg_e)[0]}.
proc model::complexEchoes {pairs} {
    set lines {}
    set names {}
    foreach {name expression} $pairs {
        lappend lines "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)"
        lappend names ${name}_re ${name}_im
    }
    return [concat $lines [echoes $names]]
}

# Names of the values that the block testbench echoes
proc model::blockValues {} {
    set names {}
    foreach name {ea_out_low ea_out_high pass_gate_drive pass_gate_high miller_high
            pass_output_low pass_output_high pass_gate_from_output sense_ratio_low
            sense_low sense_high cout_high ea_input_low ea_input_high fb_impedance_low
            fb_impedance_high ea_supply_low ea_supply_high fb_supply_low fb_supply_high
            ff_from_sense} {
        lappend names ${name}_re ${name}_im
    }
    return $names
}

# Block testbench: each block alone, held at the macro's operating point
# Every block has its own sources, so one AC run can drive one port of
# several blocks at once. The amplifier keeps its bias, hold and bench
# sources, because the supply reaches its output through them.
proc model::blocksDeck {header netlist top vdd operating} {
    variable lowFrequency
    variable highFrequency
    dict with operating {}

    # Index of each frequency in a run of one point a decade
    set low 0
    set high [expr {round(log10(double($highFrequency) / $lowFrequency))}]
    set lines [list \
        "* Blocks of the regulator at its operating point" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        "" \
        "* amplifier with its bias and hold, output and FB held" \
        "Vin_e vin_e 0 dc $vdd ac 0" \
        "Vref_e vref_source_e 0 $::model::referenceVoltage" \
        "Rref_e vref_source_e vref_e $::model::referenceResistance" \
        "Vbias_e bias_source_e vin_e 50" \
        "Rbias_e bias_source_e ibias_e 10meg" \
        "Xbias_e vin_e 0 ibias_e vbn_e vcn_e vbp_e vcp_e ldo_bias" \
        "Xhold_e vin_e 0 vbn_e vbp_e vcn_e vg_e ldo_hold" \
        "Xea_e vin_e 0 fb_e vref_e vg_e vbn_e vcn_e vbp_e vcp_e ldo_ea" \
        "Vfb_e fb_e 0 dc $fb0 ac 0" \
        "Vg_e vg_e 0 dc $vg0 ac 0" \
        "" \
        "* pass device" \
        "Vin_p vin_p 0 dc $vdd" \
        "Vg_p vg_p 0 dc $vg0 ac 0" \
        "Vout_p vout_p 0 dc $vout0 ac 0" \
        "Xpass_p vin_p vg_p vout_p ldo_pass" \
        "" \
        "* Miller network and feed-forward capacitor" \
        "Vg_m vg_m 0 dc $vg0 ac 0" \
        "Vout_m vout_m 0 dc $vout0" \
        "Vsense_m vsense_m 0 dc $vout0 ac 0" \
        "Vfb_m fb_m 0 dc $fb0" \
        "Xmiller_m vg_m vout_m 0 vsense_m fb_m ldo_miller" \
        "" \
        "* divider and trim multiplexer at code 16" \
        "* FB carries the amplifier's input current, because the path resistance" \
        "* that it flows through moves with VIN at the slow corner" \
        "Vin_d vin_d 0 dc $vdd ac 0" \
        "Vsense_d vsense_d 0 dc $vout0 ac 0" \
        "Ifb_d 0 fb_d dc 0 ac 0" \
        "Fin_d 0 fb_d Vfb_e 1" \
        "Rt4_d vin_d trim4_d 1k" \
        "Rt3_d 0 trim3_d 1k" \
        "Rt2_d 0 trim2_d 1k" \
        "Rt1_d 0 trim1_d 1k" \
        "Rt0_d 0 trim0_d 1k"]
    set taps {}
    for {set tap 31} {$tap >= 0} {incr tap -1} {
        lappend taps tap${tap}_d
    }
    lappend lines \
        "Xdivider_d vsense_d 0 [join $taps] ldo_divider" \
        "Xmux_d vin_d 0 [join $taps] trim4_d trim3_d trim2_d trim1_d trim0_d fb_d ldo_trim_mux" \
        "" \
        "* output capacitor" \
        "Vout_c vout_c 0 dc $vout0 ac 0" \
        "Xcout_c vout_c 0 ldo_cout" \
        "" \
        ".control" \
        "* drive the gate node of each block" \
        "alter @Vg_e\[acmag\] = 1" \
        "alter @Vg_p\[acmag\] = 1" \
        "alter @Vg_m\[acmag\] = 1" \
        "ac dec 1 $lowFrequency $highFrequency" \
        {*}[complexEchoes [list ea_out_low "i(vg_e)\[$low\]" ea_out_high "i(vg_e)\[$high\]" \
            pass_gate_drive "i(vout_p)\[$low\]" pass_gate_high "i(vg_p)\[$high\]" \
            miller_high "i(vg_m)\[$high\]"]] \
        "alter @Vg_e\[acmag\] = 0" \
        "alter @Vg_p\[acmag\] = 0" \
        "alter @Vg_m\[acmag\] = 0" \
        "" \
        "* drive the output node of each block" \
        "alter @Vout_p\[acmag\] = 1" \
        "alter @Vsense_d\[acmag\] = 1" \
        "alter @Vout_c\[acmag\] = 1" \
        "alter @Vsense_m\[acmag\] = 1" \
        "ac dec 1 $lowFrequency $highFrequency" \
        {*}[complexEchoes [list pass_output_low "i(vout_p)\[$low\]" pass_output_high "i(vout_p)\[$high\]" \
            pass_gate_from_output "i(vg_p)\[$high\]" sense_ratio_low "v(fb_d)\[$low\]" \
            sense_low "i(vsense_d)\[$low\]" sense_high "i(vsense_d)\[$high\]" \
            cout_high "i(vout_c)\[$high\]" ff_from_sense "i(vfb_m)\[$high\]"]] \
        "alter @Vout_p\[acmag\] = 0" \
        "alter @Vsense_d\[acmag\] = 0" \
        "alter @Vout_c\[acmag\] = 0" \
        "alter @Vsense_m\[acmag\] = 0" \
        "" \
        "* drive the amplifier's input, and FB of the multiplexer with 1 A" \
        "alter @Vfb_e\[acmag\] = 1" \
        "alter @Ifb_d\[acmag\] = 1" \
        "ac dec 1 $lowFrequency $highFrequency" \
        {*}[complexEchoes [list ea_input_low "i(vg_e)\[$low\]" ea_input_high "i(vfb_e)\[$high\]" \
            fb_impedance_low "v(fb_d)\[$low\]" fb_impedance_high "v(fb_d)\[$high\]"]] \
        "alter @Vfb_e\[acmag\] = 0" \
        "alter @Ifb_d\[acmag\] = 0" \
        "" \
        "* drive the supply of the amplifier and the multiplexer" \
        "alter @Vin_e\[acmag\] = 1" \
        "alter @Vin_d\[acmag\] = 1" \
        "ac dec 1 $lowFrequency $highFrequency" \
        {*}[complexEchoes [list ea_supply_low "i(vg_e)\[$low\]" ea_supply_high "i(vg_e)\[$high\]" \
            fb_supply_low "v(fb_d)\[$low\]" fb_supply_high "v(fb_d)\[$high\]"]] \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Complex arithmetic on {real imaginary} pairs
proc model::complexProduct {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::complexInverse {a} {
    lassign $a ar ai
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0} {
        error "division by a zero admittance"
    }
    list [expr {$ar / $norm}] [expr {-$ai / $norm}]
}

# Turn block readings into the model's parameters
# Each current is the one that a block drives into its held node, per volt
# of the driven source, and each voltage is per volt or per ampere driven.
proc model::parameters {blocks operating load} {
    variable highFrequency
    set omega [expr {2 * acos(-1) * $highFrequency}]
    foreach name [blockValues] {
        if {![dict exists $blocks $name]} {
            error "no reading of $name"
        }
    }
    foreach name [blockValues] {
        regexp {^(.*)_(re|im)$} $name -> base part
        set reading($base,$part) [dict get $blocks $name]
    }
    foreach name [array names reading *,re] {
        set base [lindex [split $name ,] 0]
        set value($base) [list $reading($base,re) $reading($base,im)]
    }
    dict with operating {}

    # amplifier
    set eaConductance [expr {-[lindex $value(ea_out_low) 0]}]
    set eaCapacitance [expr {-[lindex $value(ea_out_high) 1] / $omega}]
    set gmEa [lindex $value(ea_input_low) 0]
    set supplyConductance [lindex $value(ea_supply_low) 0]
    set supplyCapacitance [expr {[lindex $value(ea_supply_high) 1] / $omega}]
    set inputCapacitance [expr {-[lindex $value(ea_input_high) 1] / $omega}]

    # pass device
    set gmPass [expr {-[lindex $value(pass_gate_drive) 0]}]
    set gateCapacitance [expr {-[lindex $value(pass_gate_high) 1] / $omega}]
    set gds [expr {-[lindex $value(pass_output_low) 0]}]
    set drainCapacitance [expr {-[lindex $value(pass_output_high) 1] / $omega}]
    set gateDrainCapacitance [expr {[lindex $value(pass_gate_from_output) 1] / $omega}]

    # Miller network, from the impedance of its admittance
    lassign [complexInverse [list [expr {-[lindex $value(miller_high) 0]}] \
        [expr {-[lindex $value(miller_high) 1]}]]] rz millerReactance
    if {$millerReactance >= 0} {
        error "the Miller network reads inductive or open ($millerReactance Ohm)"
    }
    set cc [expr {-1.0 / ($omega * $millerReactance)}]
    set cFf [expr {[lindex $value(ff_from_sense) 1] / $omega}]

    # divider and multiplexer
    set beta [lindex $value(sense_ratio_low) 0]
    set dividerConductance [expr {-[lindex $value(sense_low) 0]}]
    set dividerCapacitance [expr {-[lindex $value(sense_high) 1] / $omega}]
    set rFb [lindex $value(fb_impedance_low) 0]
    set fbAdmittance [complexInverse $value(fb_impedance_high)]
    set fbCapacitance [expr {[lindex $fbAdmittance 1] / $omega}]

    # Supply into FB: a conductance, and a capacitance from a rail that
    # follows VIN through one pole, y = g + jwC / (1 + jw tau)
    set fbSupplyConductance [lindex [complexProduct $value(fb_supply_low) \
        [complexInverse $value(fb_impedance_low)]] 0]
    lassign [complexProduct $value(fb_supply_high) $fbAdmittance] supplyReal supplyImaginary
    lassign [complexInverse [list [expr {$supplyReal - $fbSupplyConductance}] $supplyImaginary]] \
        railReal railImaginary
    if {$railImaginary >= 0} {
        error "the supply reaches FB with no capacitive part ($railImaginary Ohm)"
    }
    set fbSupplyCapacitance [expr {-1.0 / ($omega * $railImaginary)}]
    set tauRail [expr {max($railReal * $fbSupplyCapacitance, 0.0)}]
    set outputCapacitance [expr {-[lindex $value(cout_high) 1] / $omega}]

    # Check the signs that the circuit fixes
    foreach {name figure} [list "amplifier output conductance" $eaConductance \
            "amplifier transconductance" $gmEa "pass-device transconductance" $gmPass \
            "pass-device output conductance" $gds "divider ratio" $beta \
            "divider conductance" $dividerConductance "FB source resistance" $rFb \
            "Miller capacitance" $cc "output capacitance" $outputCapacitance] {
        if {$figure <= 0} {
            error "$name reads $figure, where the circuit gives a positive value"
        }
    }
    if {$cFf < -1e-15} {
        error "feed-forward capacitance reads $cFf, below zero"
    }
    if {$beta >= 1} {
        error "divider ratio reads $beta, not below 1"
    }

    set rEa [expr {1.0 / $eaConductance}]
    set cEaSupply [expr {max($supplyCapacitance, 0.0)}]
    set cGd [expr {max($gateDrainCapacitance, 0.0)}]
    set cFbSupply [expr {max($fbSupplyCapacitance, 0.0)}]
    return [dict create \
        gm_ea $gmEa \
        r_ea $rEa \
        a_vin [expr {$supplyConductance * $rEa}] \
        c_ea [expr {max($eaCapacitance - $cEaSupply, 0.0)}] \
        c_ea_vin $cEaSupply \
        cc $cc \
        rz [expr {max($rz, 0.0)}] \
        id0 [expr {$vout0 * $load / 1.2 + $vout0 * $dividerConductance}] \
        vsg0 [expr {$vin0 - $vg0}] \
        vsd0 [expr {$vin0 - $vout0}] \
        gm_pass $gmPass \
        gds_pass $gds \
        c_gs [expr {max($gateCapacitance - $cGd, 0.0)}] \
        c_gd $cGd \
        c_db [expr {max($drainCapacitance - $cGd, 0.0)}] \
        beta $beta \
        r_div [expr {1.0 / $dividerConductance}] \
        r_fb $rFb \
        c_fb [expr {max($fbCapacitance - $cFbSupply, 0.0) + max($inputCapacitance, 0.0)}] \
        c_fb_vin $cFbSupply \
        c_ff [expr {max($cFf, 0.0)}] \
        tau_rail $tauRail \
        g_fb_vin $fbSupplyConductance \
        vin0 $vin0 \
        c_out [expr {$outputCapacitance + $dividerCapacitance}]]
}

# Model testbench: supply rejection and output impedance
proc model::modelDeck {osdi parameters vdd load} {
    variable highFrequency
    variable sweep
    set card {}
    dict for {name value} $parameters {
        lappend card "+ $name=$value"
    }
    return [join [list \
        "* Regulator model" \
        ".model regulator ldo" \
        {*}$card \
        "" \
        "Vin vin 0 dc $vdd ac 1" \
        "Vref vref_source 0 $::model::referenceVoltage" \
        "Rref vref_source vref $::model::referenceResistance" \
        "Nldo vin 0 vout vref regulator" \
        "Rload vout 0 [expr {1.2 / $load}]" \
        "Iout 0 vout dc 0 ac 0" \
        "" \
        ".control" \
        "pre_osdi $osdi" \
        "op" \
        "let vout_model = v(vout)" \
        {*}[echoes vout_model] \
        "ac dec 10 [lindex $sweep 0] [lindex $sweep 1]" \
        "let rejection = db(v(vin)) - db(v(vout))" \
        "wrdata model_psrr.txt rejection" \
        "meas ac psrr find rejection at=$highFrequency" \
        {*}[echoes psrr] \
        "" \
        "* output impedance, with the supply still" \
        "alter @Vin\[acmag\] = 0" \
        "alter @Iout\[acmag\] = 1" \
        "ac dec 10 [lindex $sweep 0] [lindex $sweep 1]" \
        "let impedance = mag(v(vout))" \
        "wrdata model_zout.txt impedance" \
        "meas ac zout find impedance at=$highFrequency" \
        {*}[echoes zout] \
        ".endc" \
        ".end"] \n]
}

# Compare the model with the transistors at the run's corner
proc model::compare {header netlist top folder vdd load} {
    variable osdi
    if {![file readable $osdi]} {
        error "the compiled model $osdi is missing (make model)"
    }
    foreach file [list $header $netlist $top] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    file mkdir $folder

    say "macro on transistors at $vdd V and [expr {$load * 1e3}] mA"
    # Fall back to the ramp alone where the netlist lacks a node of the guesses,
    # which ngspice refuses in a .nodeset line
    if {[catch {settle $folder macro [macroDeck $header $netlist $top $vdd $load 1] \
            [list [list ".include [file join $::model::root benches optran.inc]"]]} deck]} {
        say "macro operating point from the guesses: $deck"
        set deck [settle $folder macro [macroDeck $header $netlist $top $vdd $load 0] \
            {{{optran 0 0 0 10n 40u 20u}}}]
    }
    set macro [simulate $folder macro $deck {vg0 vout0 fb0 vin0 psrr}]
    set operating [dict filter $macro key vg0 vout0 fb0 vin0]
    say "operating point VG [format %.4f [dict get $macro vg0]] V,\
        VOUT [format %.4f [dict get $macro vout0]] V, FB [format %.4f [dict get $macro fb0]] V"

    say "blocks at that operating point"
    # Try other steps of the ramp where one stops on a step too small, as 10 ns
    # did at slow, -40 C and 3.6 V with the amplifier merged
    set deck [settle $folder blocks [blocksDeck $header $netlist $top $vdd $operating] \
        {{{optran 1 0 0 10n 60u 20u}} {{optran 1 0 0 5n 60u 20u}} {{optran 1 0 0 20n 60u 20u}}}]
    set blocks [simulate $folder blocks $deck [blockValues]]
    set parameters [parameters $blocks $operating $load]
    dict for {name value} $parameters {
        say [format "  %-9s %.4g" $name $value]
    }

    say "model"
    set model [simulate $folder model [modelDeck $osdi $parameters $vdd $load] {vout_model psrr zout}]
    set transistor [dict get $macro psrr]
    set behavioural [dict get $model psrr]
    return [dict create parameters $parameters blocks $blocks operating $operating \
        psrr_model_db $behavioural \
        psrr_transistor_db $transistor \
        psrr_delta_db [expr {abs($behavioural - $transistor)}] \
        zout_model_ohm [dict get $model zout]]
}

proc model::main {} {
    variable root
    variable defaultLoad
    if {[catch {
        set header [file normalize [setting HEADER]]
        set netlist [file normalize [setting NETLIST]]
        set folder [file normalize [setting DIR]]
        set vdd [setting VDD]
        set load [setting ILOAD $defaultLoad]
        say "corner [setting CORNER], [setting TEMP] C"
        set result [compare $header $netlist [file join $root spice ldo.spice] $folder $vdd $load]
    } message]} {
        stop $message
    }
    foreach name {psrr_model_db psrr_transistor_db psrr_delta_db} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main
}
