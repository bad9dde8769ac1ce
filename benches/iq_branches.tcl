# Quiescent current by branch, run by hand
#
# usage: tclsh benches/iq_branches.tcl RUN OUT
#
# RUN is the folder of a signoff run of the iq testbench, whose header and
# cells benches/iq_branches.sp is run on. Each branch's current is the sum of
# the terminal currents of its own devices on its pins, as ngspice saves them
# for the kit's OSDI models, so no source stands between the blocks.

source [file join [file dirname [file normalize [info script]]] handrun.tcl]

namespace eval branches {
    # Branch, instance in the macro, cell, and the cell's pins it draws through
    # The multiplexer's TRIM4 is held at VIN through the bench's 1 kOhm.
    variable table {
        ea xea ldo_ea {VIN}
        bias xbias ldo_bias {VIN IBIAS}
        hold xhold ldo_hold {VIN}
        mux xmux ldo_trim_mux {VIN TRIM4}
        divider xdivider ldo_divider {VSENSE}
    }
}

proc branches::fail {message} {
    return -code error -errorcode BRANCHES "iq_branches: $message"
}

# Read the subcircuits of a netlist as {name {ports lines}}, continuations joined
proc branches::subcircuits {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend joined [string trim $line]
        }
    }
    set cells {}
    set current {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                string tolower $word
            }]
            dict set cells $current [list $ports {}]
        } elseif {$keyword eq ".ends"} {
            set current {}
        } elseif {$current ne ""} {
            set entry [dict get $cells $current]
            dict set cells $current [list [lindex $entry 0] [concat [lindex $entry 1] [list $words]]]
        }
    }
    return $cells
}

# Terminal currents into the given nets, as {sign expression} pairs, and the
# count of capacitors on them, which draw no current once the circuit has settled
# PSP reports ide and ise for the terminals that act as drain and source, which
# sdint gives (-1 once they are exchanged), and with the sign of an NMOS.
proc branches::terms {cells cell instance pins} {
    if {![dict exists $cells $cell]} {fail "the cells hold no $cell"}
    lassign [dict get $cells $cell] ports lines
    set nets [string tolower $pins]
    foreach net $nets {
        if {$net ni $ports} {fail "$cell has no pin [string toupper $net]"}
    }
    set terms {}
    set capacitors 0
    foreach words $lines {
        set name [string tolower [lindex $words 0]]
        set first [lsearch -regexp $words {=}]
        if {$first < 0} {set first [llength $words]}
        set path "xdut.$instance.$name"
        switch -regexp -- $name {
            {^x} {
                set model [string tolower [lindex $words $first-1]]
                set nodes [string tolower [lrange $words 1 $first-2]]
                if {[lsearch -regexp [lrange $words $first end] {(?i)^m=(?!1$)}] >= 0} {
                    fail "$cell $name has a multiplier, whose terminal currents are not checked here"
                }
            }
            {^[rc]} {
                set model [string index $name 0]
                set nodes [string tolower [lrange $words 1 2]]
            }
            default {
                set model $name
                set nodes [string tolower [lrange $words 1 end]]
            }
        }
        set on [lmap node $nodes {expr {$node in $nets}}]
        if {1 ni $on} continue

        # Pick the current of each terminal on a pin
        switch -regexp -- $model {
            {^sg13_(hv|lv)_[np]mos$} {
                if {[llength $nodes] != 4} {fail "$cell $name: [llength $nodes] nets on a MOS"}
                set sign [expr {[string match *pmos $model] ? -1 : 1}]
                set device "@n.$path.n$model"
                lassign $on drain gate source body
                if {$drain && $source} {
                    lappend terms $sign "($device\[ide\] + $device\[ise\])"
                } elseif {$drain || $source} {
                    lassign [expr {$drain ? {ide ise} : {ise ide}}] same swapped
                    lappend terms $sign "(($device\[sdint\] gt 0) * $device\[$same\] + ($device\[sdint\] lt 0) * $device\[$swapped\])"
                }
                if {$gate} {lappend terms $sign "$device\[ige\]"}
                if {$body} {lappend terms $sign "$device\[ibe\]"}
            }
            {^(rppd|rhigh|rsil)$} {
                if {[llength $nodes] != 3} {fail "$cell $name: [llength $nodes] nets on a resistor"}
                lassign $on first second body
                if {$first} {lappend terms -1 "@n.$path.nr1\[ibody\]"}
                if {$second} {lappend terms 1 "@n.$path.nr1\[ibody\]"}
                incr capacitors $body
            }
            {^r$} {
                lassign $on first second
                if {$first} {lappend terms 1 "@r.$path\[i\]"}
                if {$second} {lappend terms -1 "@r.$path\[i\]"}
            }
            {^(c|cap_cmim|cparasitic)$} {
                incr capacitors
            }
            default {
                fail "$cell $name ($model) is on a pin and its current is not known here"
            }
        }
    }
    if {[llength $terms] == 0} {fail "no device of $cell draws through [join $pins {, }]"}
    return [list $terms $capacitors]
}

# Write the save and sum files for the deck
proc branches::write {cells out} {
    set saves {}
    set sums {}
    variable table
    foreach {branch instance cell pins} $table {
        lassign [terms $cells $cell $instance $pins] terms capacitors
        set count [expr {[llength $terms] / 2}]
        puts "iq_branches: $branch, $count terminal currents of $cell on [join $pins {, }], $capacitors capacitors left out"
        lappend sums "echo \"iq_branches: $branch sums $count terminal currents\"" "let branch_$branch = 0 * time"
        foreach {sign expression} $terms {
            foreach vector [regexp -all -inline {@[^\s\[]+\[\w+\]} $expression] {
                lappend saves "save $vector"
            }
            lappend sums "let branch_$branch = branch_$branch + ($sign) * $expression"
        }
    }
    handrun::writeText [file join $out branch_saves.inc] "[join [lsort -unique $saves] \n]\n"
    handrun::writeText [file join $out branch_sums.inc] "[join $sums \n]\n"
}

proc branches::main {arguments} {
    if {[llength $arguments] != 2} {fail "usage: tclsh benches/iq_branches.tcl RUN OUT"}
    lassign $arguments run out
    file mkdir $out
    set out [file normalize $out]
    set cells [subcircuits [handrun::readText [file join $run cells.spice]]]
    write $cells $out

    set deck [file join $::handrun::benches iq_branches.sp]
    set body [handrun::body $deck [dict create \
        branch_saves.inc [file join $out branch_saves.inc] \
        branch_sums.inc [file join $out branch_sums.inc]]]
    set text [handrun::simulate $run [handrun::write $run $deck $out iq_branches $body]]
    puts [join [handrun::figures $text iq_branches] \n]
}

if {[catch {branches::main $argv} message]} {
    puts stderr $message
    exit 1
}
