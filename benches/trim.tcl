# Trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root trim]
package require ldotrim 1.0

namespace eval bench {
    variable trimTemperature 25
    variable trimSupply 3.3
    variable trimLoad 1e-3
    variable loads {1e-4 1e-2}
    variable untrimmedCode 16

    # Transient timing in us, except endTime, the stop time as ngspice reads
    # it, and the settling limit in V
    variable startSettle 2
    variable endTime 5m
    variable codeSettle 4
    variable loadSettle 6
    variable settleStep 1
    variable settleLimit 10e-6
    variable settleMost 60

    variable spice {}
    variable log {}
    variable now 0.0
    variable running 0
    variable marker @trim-bench-done@
}

proc bench::say {message} {
    puts stderr "trim: $message"
}

proc bench::stop {message} {
    puts stderr "trim: FAILED, $message"
    exit 1
}

# Read one setting of the sign-off run
proc bench::setting {name {kind any}} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        stop "$key is not set"
    }
    set value $::env($key)
    if {$kind eq "number" && ![isNumber $value]} {
        stop "$key is \"$value\", not a number"
    }
    return $value
}

proc bench::isNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Find the ports of the regulator in the netlist
proc bench::ports {netlist cell} {
    if {[catch {open $netlist r} channel]} {
        stop "cannot read the netlist: $channel"
    }
    set text [read $channel]
    close $channel

    # Join continuation lines, and split ports at commas as ngspice does
    regsub -all {\n[ \t]*\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\[ \t\]*\\.subckt\[ \t\]+$cell\[ \t\]+(.*)$" $line -> rest]} {
            return [lsearch -all -inline -not [regexp -all -inline {[^\s,]+} $rest] *=*]
        }
    }
    stop "the netlist $netlist has no subcircuit $cell"
}

# Connect each port to a node of the bench
proc bench::connections {ports} {
    set nodes {}
    foreach port $ports {
        switch -regexp -matchvar match -- [string toupper $port] {
            {^VIN$} {lappend nodes vin}
            {^GND$} {lappend nodes 0}
            {^VOUT$} - {^VSENSE$} {lappend nodes vout}
            {^VREF$} {lappend nodes vref}
            {^IBIAS$} {lappend nodes ibias}
            {^TRIM\[?([0-4])\]?$} {lappend nodes trim[lindex $match 1]}
            default {stop "the regulator has a port $port that the bench does not drive"}
        }
    }
    foreach node {vin 0 vout vref ibias trim0 trim1 trim2 trim3 trim4} {
        if {$node ni $nodes} {
            stop "no port of the regulator connects to the bench node $node (ports: $ports)"
        }
    }
    return $nodes
}

# Write the deck, with the sources at their levels
proc bench::writeDeck {path header netlist top nodes} {
    variable trimSupply
    variable trimLoad

    # The supply, the load and the trim bits are set by alter between runs,
    # and the guesses of benches/nodeset.inc by alterparam. The transient
    # starts from the operating point that Newton finds from the guesses, and
    # ngspice ramps every source from 0 V only where Newton fails. The bias
    # current comes from 50 V behind 10 MOhm, because that ramp holds current
    # sources at zero. The pins follow VIN through a behavioural source, as
    # they do from the host's input domain. Each bit passes 1 kOhm and
    # 100 pF, because a step on several pins at once stalls the transient at
    # the slow corner.
    set lines [list \
        "* Trim bench of the regulator" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        ".param vdd=$trimSupply" \
        ".include \"[file join $::root benches nodeset.inc]\"" \
        "" \
        "* supply" \
        "Vin vin 0 dc $trimSupply" \
        "" \
        "* reference and bias current" \
        "Vreference reference_source 0 dc 0.6" \
        "Rreference reference_source vref 10k" \
        "Vbias bias_source vin dc 50" \
        "Rbias bias_source ibias 10meg" \
        "" \
        "* load current, which lets go below 0.3 V" \
        "Vloadset loadset 0 dc $trimLoad" \
        "Bload vout 0 I = v(loadset) * tanh(v(vout) / 0.1)" \
        "" \
        "* trim pins through 1 kOhm, with 100 ns edges"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {$bit == 4 ? 1 : 0}]
        lappend lines \
            "Vbit$bit bit_set$bit 0 dc $level" \
            "Rbit$bit bit_set$bit bit$bit 1k" \
            "Cbit$bit bit$bit 0 100p" \
            "Btrim$bit trim_source$bit 0 V = v(vin) * v(bit$bit)" \
            "Rtrim$bit trim_source$bit trim$bit 1k"
    }
    lappend lines "" "Xdut [join $nodes] ldo" "" ".save v(vout)" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Send commands to ngspice and collect what it prints
proc bench::send {commands} {
    variable spice
    variable log
    variable marker

    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo $marker"
    flush $spice

    set output {}
    while {true} {
        if {[gets $spice line] < 0} {
            stop "ngspice ended while running: [join $commands {; }]"
        }
        puts $log $line
        if {[string trim $line] eq $marker} {
            break
        }
        lappend output $line
    }
    flush $log

    foreach line $output {
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid|undefined parameter|unable to (open|find)} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return $output
}

# Start ngspice with one thread and load the deck
proc bench::start {deck} {
    variable spice

    set ::env(OMP_NUM_THREADS) 1
    if {[catch {open |[list stdbuf -oL -eL ngspice -p 2>@1] r+} spice]} {
        stop "cannot start ngspice: $spice"
    }
    fconfigure $spice -buffering line -translation lf
    if {[catch {send [list {set num_threads=1} "source $deck"]} message]} {
        stop "the deck did not load, $message"
    }
}

proc bench::finish {} {
    variable spice

    puts $spice quit
    flush $spice
    while {[gets $spice line] >= 0} {}
    if {[catch {close $spice} message]} {
        stop "ngspice exited with an error: $message"
    }
}

# Set the trim pins
proc bench::setCode {code} {
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vbit$bit dc=[expr {($code >> $bit) & 1}]"
    }
    send $commands
}

# Run the transient on to a time and return the last VOUT
proc bench::advance {microseconds} {
    variable now
    variable running

    set now [expr {$now + $microseconds}]
    set commands [list {delete all} [format "stop when time > %.3fu" $now]]
    if {$running} {
        lappend commands resume
    } else {
        variable endTime
        lappend commands "tran 20n $endTime"
        set running 1
    }
    lappend commands {let reading = v(vout)[length(v(vout)) - 1]} \
        {let reached = time[length(time) - 1]} {print reading reached}
    set output [send $commands]

    set reading {}
    set reached {}
    foreach line $output {
        regexp {^\s*reading\s*=\s*(\S+)\s*$} $line -> reading
        regexp {^\s*reached\s*=\s*(\S+)\s*$} $line -> reached
    }
    if {![isNumber $reading] || ![isNumber $reached]} {
        error "no reading of VOUT at $now us"
    }

    # Refuse a run that ended before the stop, because its last point is stale
    if {$reached * 1e6 < $now - 1e-3} {
        error "the transient stopped at [expr {$reached * 1e6}] us, short of $now us"
    }
    return $reading
}

# Step on until VOUT moves less than the settling limit in a step
proc bench::settle {least} {
    variable settleStep
    variable settleLimit
    variable settleMost

    set previous [advance $least]
    for {set spent $least} {$spent < $settleMost} {set spent [expr {$spent + $settleStep}]} {
        set reading [advance $settleStep]
        if {abs($reading - $previous) <= $settleLimit} {
            return $reading
        }
        set previous $reading
    }
    error "VOUT did not settle within $settleMost us (last readings $previous and $reading V)"
}

# Start at a supply, temperature, load and code
proc bench::powerUp {volts temperature load code} {
    variable now
    variable running
    variable startSettle

    # Set the guesses first, because reset puts every source back to the deck's level
    set commands [list "alterparam vdd=$volts" "alterparam optemp=$temperature"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alterparam trimbit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend commands reset

    # Take the ramp of benches/optran.inc where Newton fails from the guesses
    # ngspice's own ramp stopped on a step too small at ss, -40 C and 3.6 V.
    lappend commands "optran 1 0 0 10n 40u 20u"
    send $commands
    set now 0.0
    set running 0
    send [list "option temp=$temperature" "alter vin dc=$volts" "alter vloadset dc=$load"]
    setCode $code
    return [settle $startSettle]
}

# Read VOUT at a code, as the instrument of the trim procedure
proc bench::readOutput {code} {
    variable running
    variable trimSupply
    variable trimTemperature
    variable trimLoad
    variable codeSettle

    if {$running} {
        setCode $code

        # Power up again with the code already set where the transient stops
        # on a step too small after the pins change. A change of several pins
        # at once did so at slow, -40 C with the whole macro extracted, while
        # the switch tree passed between codes.
        if {[catch {settle $codeSettle} message]} {
            if {![string match "*Timestep too small*" $message]} {
                error $message
            }
            say "the transient stopped on a step too small after code $code was set, powering up again at that code"
            set reading [powerUp $trimSupply $trimTemperature $trimLoad $code]
        } else {
            set reading $message
        }
    } else {
        set reading [powerUp $trimSupply $trimTemperature $trimLoad $code]
    }
    say "code $code reads $reading V"
    return $reading
}

proc bench::main {} {
    variable log
    variable trimTemperature
    variable trimSupply
    variable trimLoad
    variable loads
    variable untrimmedCode
    variable loadSettle

    set header [setting HEADER]
    set netlist [setting NETLIST]
    set folder [setting DIR]
    set vdd [setting VDD number]
    set temperature [setting TEMP number]
    set corner [setting CORNER]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
    say "corner $corner, mismatch seed $seed, held at $vdd V and $temperature C"

    # Build the deck
    file mkdir $folder
    set deck [file join [file normalize $folder] trim.sp]
    set top [file join $::root spice ldo.spice]
    set nodes [connections [ports $top ldo]]
    writeDeck $deck [file normalize $header] [file normalize $netlist] $top $nodes
    set log [open [file join $folder ngspice.log] w]
    cd $folder
    start $deck

    # Search at the trim conditions
    say "searching at $trimSupply V, $trimTemperature C and [expr {$trimLoad * 1e3}] mA"
    if {[catch {
        ldotrim::configure -instrument bench::readOutput
        set code [ldotrim::search]
        set untrimmed [dict get [ldotrim::readings] $untrimmedCode]
        say "code $code is nearest, verifying"
        set verified [ldotrim::verify $code]
    } message]} {
        stop $message
    }
    set pretrim [expr {abs($untrimmed - 1.2) / 1.2 * 100.0}]
    say "code $code verified at $verified V, code $untrimmedCode read $untrimmed V"

    # Hold the code at the run's supply and temperature
    set outputs {}
    if {[catch {
        set first [lindex $loads 0]
        lappend outputs [powerUp $vdd $temperature $first $code]
        say "[expr {$first * 1e3}] mA load at $vdd V and $temperature C gives [lindex $outputs end] V"
        foreach load [lrange $loads 1 end] {
            send [list "alter vloadset dc=$load"]
            lappend outputs [settle $loadSettle]
            say "[expr {$load * 1e3}] mA load at $vdd V and $temperature C gives [lindex $outputs end] V"
        }
    } message]} {
        stop $message
    }
    finish
    close $log

    foreach reading $outputs {
        puts "vout_v = [format %.6f $reading]"
    }
    puts "pretrim_error_pct = [format %.4f $pretrim]"
    puts "code = $code"
}

bench::main
