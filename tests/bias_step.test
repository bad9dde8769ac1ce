# Tests of the bias_step headroom arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on stand-in nodes
# Each group's largest saturation voltage is a node of its own, as the device
# finder forms it (its own tests are in mirrors.test). ML1's saturation
# voltage peaks at 21 to 25 us, and MS1's at 46 to 50 us while F1 is high.
proc stepOutput {title peakMs1 peakMl1 {skip {}} {stop 60u}} {
    set nodes [dict create \
        vin 3.3 \
        xea.f1 "pwl(0 0.3 44u 0.3 45u 0.4 51u 0.4 52u 0.3)" \
        xea.f2 0.35 xea.l1 3.1 xea.l2 3.05 \
        sat_ms1 "pwl(0 0.22 45u 0.22 46u $peakMs1 50u $peakMs1 51u 0.22)" \
        sat_ms2 0.2 \
        sat_ml1 "pwl(0 0.12 20u 0.12 21u $peakMl1 25u $peakMl1 26u 0.12)" \
        sat_ml2 0.15]
    set netlist {}
    set control [list "tran 100n $stop"]
    set index 0
    dict for {node value} $nodes {
        if {$node in $skip} {
            continue
        }
        lappend netlist "Vnode[incr index] $node 0 $value" "Rnode$index $node 0 1meg"
        if {[string match sat_* $node]} {
            lappend control "let $node = v($node)"
        }
    }
    lappend control {*}[figureLines bias_step]
    return [measureOutput headroom $title $netlist $control]
}

proc least {output} {
    set values [printed $output headroom_mv]
    if {[llength $values] != 1} {
        return none
    }
    regexp -line {the least on (\S+)$} $output -> group
    return [list [format %.3f [lindex $values 0]] $group]
}

# Known answers, each group the worse in turn
test bias_step-1.1 {MS1 dips to 30 mV, below ML1's 70 mV} -body {
    least [stepOutput "MS1 the worse" 0.37 0.13]
} -result {30.000 ms1}

test bias_step-1.2 {ML1 dips to 30 mV, below MS1's 70 mV} -body {
    least [stepOutput "ML1 the worse" 0.33 0.17]
} -result {30.000 ml1}

# Inputs that must give no figure
test bias_step-2.1 {no saturation voltage for ML2, no figure} -body {
    set output [stepOutput "no ML2 saturation voltage" 0.37 0.13 sat_ml2]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

test bias_step-2.2 {no L2 node, no figure} -body {
    set output [stepOutput "no L2 node" 0.37 0.13 xea.l2]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

test bias_step-2.3 {a transient that stops at 50 us gives no figure} -body {
    set output [stepOutput "a short transient" 0.37 0.13 {} 50u]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

cleanupTests
