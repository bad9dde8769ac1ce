# Tests of the Miller network arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Read a stimulus netlist from tests/cases, without its title line
proc caseLines {name} {
    set channel [open [file join $::root tests cases $name.cir] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $lines
}

proc millerOutput {case {sweep "ac dec 20 100k 10meg"}} {
    measureOutput miller $case [caseLines $case] [list $sweep]
}

# Known answers
test miller-1.1 {9 pF and 8 kOhm} -body {
    figures [millerOutput miller_known] {cc_pf 9.0 1e-3 rz_kohm 8.0 1e-3 fz_mhz 2.21049 1e-4}
} -result ok

test miller-1.2 {the same network with Rz on the VG side} -body {
    figures [millerOutput miller_swapped] {cc_pf 9.0 1e-3 rz_kohm 8.0 1e-3 fz_mhz 2.21049 1e-4}
} -result ok

test miller-1.3 {18 pF and 5 kOhm, driven with 2 V through 100 kOhm} -body {
    figures [millerOutput miller_double] {cc_pf 18.0 1e-3 rz_kohm 5.0 1e-3 fz_mhz 1.76839 1e-4}
} -result ok

# Inputs that must give no zero
test miller-2.1 {an inductor for Cc reads negative and gives no zero} -body {
    set output [millerOutput miller_inductor]
    list [expr {[printed $output cc_pf] < 0}] [printed $output fz_mhz] \
        [string match "*miller: no zero*" $output]
} -result {1 {} 1}

test miller-2.2 {no sense source, no figures} -body {
    set output [millerOutput miller_no_sense]
    list [printed $output cc_pf] [printed $output rz_kohm] [printed $output fz_mhz] \
        [string match "*miller: no figures*" $output]
} -result {{} {} {} 1}

test miller-2.3 {a sweep that stops below 1 MHz gives no figures} -body {
    set output [millerOutput miller_known "ac dec 20 10k 500k"]
    list [printed $output cc_pf] [printed $output rz_kohm] [printed $output fz_mhz] \
        [string match "*miller: no figures*" $output]
} -result {{} {} {} 1}

cleanupTests
