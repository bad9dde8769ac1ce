# Tests of the hold release arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on a ramp of 0 to 3 V in 1 ms
# The hold node follows VIN and falls to 0 V in 1 us, so it crosses half the
# supply where VIN is 1.8 V for a release at 0.6 ms and 2.4 V at 0.8 ms.
proc releaseOutput {title hold vout {skip {}} {stop 1.1m}} {
    set netlist [list "Vin vin 0 pwl(0 0 1m 3 1.1m 3)" "Rin vin 0 1meg"]
    foreach {node value} [list xdut.xhold.hold "pwl($hold)" vout "pwl($vout)"] {
        if {$node ni $skip} {
            lappend netlist "V$node $node 0 $value" "R$node $node 0 1meg"
        }
    }
    measureOutput release $title $netlist [list "tran 1u $stop"]
}

set hold "0 0 0.6m 1.8 0.601m 0 1.1m 0"
set vout "0 0 0.7m 1.25 0.8m 1.2 1.1m 1.19"

test release-1.1 {release at 1.8 V of supply, peak 1.25 V, output 1.19 V} -body {
    set output [releaseOutput "a release at 0.6 ms" $hold $vout]
    figures $output {release_vin_v 1.8 0.01 peak_v 1.25 0.001 vout_v 1.19 0.001}
} -result ok

test release-1.2 {a release at 0.8 ms gives 2.4 V of supply} -body {
    set output [releaseOutput "a release at 0.8 ms" "0 0 0.8m 2.4 0.801m 0 1.1m 0" $vout]
    figures $output {release_vin_v 2.4 0.01}
} -result ok

test release-2.1 {no hold node, no figure} -body {
    set output [releaseOutput "no hold node" $hold $vout xdut.xhold.hold]
    list [printed $output release_vin_v] [string match "*release: no figures*" $output]
} -result {{} 1}

test release-2.2 {a transient that stops at 1 ms gives no figure} -body {
    set output [releaseOutput "a short transient" $hold $vout {} 1m]
    list [printed $output peak_v] [string match "*release: no figures*" $output]
} -result {{} 1}

cleanupTests
