# Tests of the multiplexer path arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on the readings of a case
# Each column that every row has becomes one vector, so a case with a column
# left out leaves its vector undefined.
proc pathOutput {name} {
    set channel [open [file join $::root tests cases $name.txt] r]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend rows $line
        }
    }
    close $channel

    set columns [tcl::mathfunc::min {*}[lmap row $rows {llength $row}]]
    set names [dict get {3 {path_codes path_fb path_current} 4 {path_codes path_fb path_tap path_current}} $columns]
    set control [list op]
    set index 0
    foreach vector $names {
        lappend control "compose $vector values [lmap row $rows {lindex $row $index}]"
        incr index
    }
    measureOutput mux_path $name [list "Vtest test 0 1" "Rtest test 0 1k"] $control
}

# Every printed figure and whether the arithmetic gave the reason
proc noPath {output message} {
    list [printed $output path_kohm] [printed $output path_code] \
        [string match "*mux_path: $message*" $output]
}

# Known answers
test mux_path-1.1 {four codes, 2.0 kOhm at code 15} -body {
    figures [pathOutput mux_path_known] {path_kohm 2.0 1e-6 path_code 15 0}
} -result ok

test mux_path-1.2 {twice the test current halves the path} -body {
    figures [pathOutput mux_path_double_current] {path_kohm 1.0 1e-6 path_code 15 0}
} -result ok

# The largest path wherever it is read
test mux_path-2.1 {the largest path read first} -body {
    figures [pathOutput mux_path_worst_first] {path_kohm 2.5 1e-6 path_code 0 0}
} -result ok

test mux_path-2.2 {the largest path read last} -body {
    figures [pathOutput mux_path_worst_last] {path_kohm 2.5 1e-6 path_code 0 0}
} -result ok

# Readings that must give no figure
test mux_path-3.1 {FB below its tap gives no figure} -body {
    noPath [pathOutput mux_path_reversed] "FB lies below its tap"
} -result {{} {} 1}

test mux_path-3.2 {no test current gives no figure} -body {
    noPath [pathOutput mux_path_no_current] "no test current"
} -result {{} {} 1}

test mux_path-3.3 {no tap readings give no figure} -body {
    noPath [pathOutput mux_path_no_tap] "no figures"
} -result {{} {} 1}

test mux_path-3.4 {a code left out gives no figure} -body {
    noPath [pathOutput mux_path_no_code16] "code 16 was not read"
} -result {{} {} 1}

test mux_path-3.5 {a garbled reading gives no figure} -body {
    noPath [pathOutput mux_path_garbled] "no figures"
} -result {{} {} 1}

cleanupTests
