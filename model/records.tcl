# Model records over frequency

namespace eval records {
    variable frequencies {10 100 1e3 10e3 100e3 1e6 10e6 100e6}
}

proc records::say {message} {
    puts stderr "records: $message"
}

# Read a two-column wrdata file of frequency and value
proc records::readCurve {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set points {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path has a line that is not a frequency and a value: $line"
        }
        lappend points [lindex $line 0] [lindex $line 1]
    }
    close $channel
    if {[llength $points] < 4} {
        error "$path holds fewer than two points"
    }
    return $points
}

# Value at a frequency, interpolated on a logarithmic frequency axis
proc records::valueAt {points frequency} {
    set previous {}
    foreach {f value} $points {
        if {$previous ne ""} {
            lassign $previous f0 v0
            if {$frequency >= $f0 && $frequency <= $f} {
                if {$f == $f0} {
                    return $value
                }
                set share [expr {log($frequency / $f0) / log($f / $f0)}]
                return [expr {$v0 + $share * ($value - $v0)}]
            }
            if {$f <= $f0} {
                error "the frequencies do not rise at $f Hz"
            }
        }
        set previous [list $f $value]
    }
    error "$frequency Hz lies outside the curve ([lindex $points 0] to [lindex $points end-1] Hz)"
}

# Model parameters that the testbench reported in its log
proc records::parameters {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set found {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^model:\s+([a-z_0-9]+)\s+(\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $channel
    foreach name {gm_ea cc gm_pass c_out c_fb_vin} {
        if {![dict exists $found $name]} {
            error "$path reports no $name"
        }
    }
    return $found
}

# One run folder's name, as signoff writes it, into its settings
proc records::settings {folder} {
    set name [file tail $folder]
    if {![regexp {^([a-z]+)_(.*)$} $name -> corner rest]} {
        error "cannot read the corner from $name"
    }
    set found [dict create corner $corner]
    foreach {key value} [split [string map {_ " "} $rest] " "] {
        dict set found $key $value
    }
    foreach key {iload temp vdd} {
        if {![dict exists $found $key]} {
            error "the run folder $name gives no $key"
        }
    }
    return $found
}

proc records::row {label points format} {
    variable frequencies
    set cells [list $label]
    foreach frequency $frequencies {
        lappend cells [format $format [valueAt $points $frequency]]
    }
    return "| [join $cells { | }] |"
}

# Write the record from every run folder below the given ones
proc records::write {folders output command} {
    variable frequencies
    set runs {}
    foreach top $folders {
        foreach folder [glob -nocomplain -directory $top -type d spec/model/*] {
            lappend runs $folder
        }
    }
    if {[llength $runs] == 0} {
        error "no model runs under [join $folders {, }]"
    }

    # Order by corner, temperature and load
    set order {}
    foreach folder $runs {
        set s [settings $folder]
        lappend order [list [lsearch {tt slow fast} [dict get $s corner]] \
            [dict get $s temp] [dict get $s iload] $folder]
    }
    set order [lsort -real -index 2 $order]
    set order [lsort -real -index 1 $order]
    set order [lsort -integer -index 0 $order]

    set header "| | [join [lmap f $frequencies {format %g $f}] { | }] |"
    set rule "|[string repeat ---| [expr {[llength $frequencies] + 1}]]"
    set lines [list "# Model records" "" \
        "Supply rejection and output impedance of the Verilog-A model (model/ldo.va) from 10 Hz to 100 MHz, with its parameters taken from block runs of the transistors (every leaf that signoff/ldo.toml draws extracted, capacitance only, and ldo_hold a schematic) at each setting. The transistor rejection is the whole macro's, from the same run, for comparison. Frequencies are in Hz, rejection in dB and impedance in Ohm." \
        "" "Made by $command." ""]
    set sections {}
    foreach frequency $frequencies {
        set largest($frequency) 0.0
    }
    foreach entry $order {
        set folder [lindex $entry 3]
        set s [settings $folder]
        say "reading [file tail $folder]"
        set model [readCurve [file join $folder model_psrr.txt]]
        set transistor [readCurve [file join $folder transistor_psrr.txt]]
        set impedance [readCurve [file join $folder model_zout.txt]]
        set p [parameters [file join $folder command.log]]
        foreach frequency $frequencies {
            set difference [expr {abs([valueAt $model $frequency] - [valueAt $transistor $frequency])}]
            set largest($frequency) [expr {max($largest($frequency), $difference)}]
        }
        lappend sections \
            "## [dict get $s corner], [dict get $s vdd] V, [dict get $s temp] C, [format %g [expr {[dict get $s iload] * 1e3}]] mA" "" \
            [format "gm_ea %.3g uS, Cc %.3g pF, gm_pass %.3g mS, C_out %.3g pF, supply to FB %.3g pF." \
                [expr {[dict get $p gm_ea] * 1e6}] [expr {[dict get $p cc] * 1e12}] \
                [expr {[dict get $p gm_pass] * 1e3}] [expr {[dict get $p c_out] * 1e12}] \
                [expr {[dict get $p c_fb_vin] * 1e12}]] "" \
            $header $rule \
            [row "PSRR, model" $model %.1f] \
            [row "PSRR, transistors" $transistor %.1f] \
            [row "output impedance, model" $impedance %.3g] ""
    }
    set differences [lmap frequency $frequencies {format %.1f $largest($frequency)}]
    lappend lines "## Agreement" "" \
        "Largest difference between the model's and the transistors' rejection over the [llength $order] settings below, in dB." "" \
        $header $rule "| model against transistors | [join $differences { | }] |" "" \
        {*}$sections
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    say "wrote $output from [llength $order] runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh model/records.tcl OUTPUT COMMAND FOLDER..."
        exit 2
    }
    if {[catch {records::write [lrange $argv 2 end] [lindex $argv 0] [lindex $argv 1]} message]} {
        puts stderr "records: FAILED, $message"
        exit 1
    }
}
