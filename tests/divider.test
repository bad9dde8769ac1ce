# Tests of the divider step arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Read a case as its sense voltage and its taps in order
proc loadCase {name} {
    set channel [open [file join $::root tests cases divider_$name.txt] r]
    set sense {}
    set taps {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[lindex $line 0] eq "sense"} {
            set sense [lindex $line 1]
        } else {
            lappend taps [lindex $line 1]
        }
    }
    close $channel
    return [list $sense $taps]
}

# Run the arithmetic on a case and return what ngspice printed
proc dividerOutput {name} {
    lassign [loadCase $name] sense taps
    set netlist [list "Vtest test 0 1" "Rtest test 0 1k"]
    set control [list "op" "compose taps values $taps" "let sense = $sense"]
    measureOutput divider "case $name" $netlist $control
}

set noFigures {{} {} {} 1}

proc noFigures {output} {
    list [printed $output step_pct] [printed $output tap_top_v] [printed $output tap_bottom_v] \
        [string match "*divider: no figures*" $output]
}

# Known answer
test divider-1.1 {even steps of 2.4 mV, the last one largest against its tap} -body {
    figures [dividerOutput even] {step_pct 0.4243281 1e-6 tap_top_v 0.64 1e-9 tap_bottom_v 0.5656 1e-9}
} -result ok

# One step twice as wide, first or last
test divider-1.2 {the first step twice as wide} -body {
    figures [dividerOutput wide_first] {step_pct 0.7528231 1e-6 tap_top_v 0.6424 1e-9}
} -result ok

test divider-1.3 {the last step twice as wide} -body {
    figures [dividerOutput wide_last] {step_pct 0.8522727 1e-6 tap_bottom_v 0.5632 1e-9}
} -result ok

# Taps out of order rise from one to the next, which counts as a step
test divider-1.4 {taps 5 and 6 swapped give two double steps and one rising step} -body {
    figures [dividerOutput swapped] {step_pct 0.7702182 1e-6}
} -result ok

# Readings that must give no figure
test divider-2.1 {a missing tap} -body {
    noFigures [dividerOutput missing]
} -result $noFigures

test divider-2.2 {a tap above the sense voltage} -body {
    noFigures [dividerOutput garbled]
} -result $noFigures

cleanupTests
