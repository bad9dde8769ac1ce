# Tests of the power cycle arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on VOUT drawn as one PWL source for each cycle
# A behavioural source passes the 100 us cycle in the first transient and the
# 1 ms cycle in the second, as the bench does with its ramp parameter.
proc powercycleOutput {title fast slow {stops {220u 2.1m}} {node vout}} {
    set netlist [list \
        ".param cycle=0" \
        "Vfast fast 0 pwl($fast)" \
        "Vslow slow 0 pwl($slow)" \
        "Bout $node 0 v = (1 - {cycle}) * v(fast) + {cycle} * v(slow)" \
        "Rload $node 0 1.2k"]
    set control [list "tran 50n [lindex $stops 0]"]
    if {[llength $stops] > 1} {
        lappend control "alterparam cycle=1" "reset" "tran 1u [lindex $stops 1]"
    }
    measureOutput powercycle $title $netlist $control
}

# Cycles with the peak on the rise or on the fall
# Each holds a value at 119 us or 1.09 ms that no other point has, and the 1 ms
# cycle sits at 1.25 V near 119 us, so a swapped or wrong time shows.
proc fastCycle {peak where} {
    if {$where eq "rise"} {
        return "0 0 40u 0 50u $peak 60u 1.2 110u 1.2 119u 1.199 121u 1.2 170u 1.2 180u 1.24 190u 0.6 220u 0"
    }
    return "0 0 40u 0 50u 1.24 60u 1.2 110u 1.2 119u 1.199 121u 1.2 170u 1.2 180u $peak 190u 0.6 220u 0"
}
proc slowCycle {peak where} {
    if {$where eq "rise"} {
        return "0 0 100u 1.25 130u 1.25 400u 0 800u 0 850u $peak 900u 1.2 1.08m 1.2 1.09m 1.203 1.1m 1.2 1.5m 1.2 1.6m 0 2.1m 0"
    }
    return "0 0 100u 1.25 130u 1.25 400u 0 800u 0 850u 1.26 900u 1.2 1.08m 1.2 1.09m 1.203 1.1m 1.2 1.5m 1.2 1.55m $peak 1.6m 0 2.1m 0"
}

# Known answers, the higher peak in the 1 ms cycle and then in the 100 us cycle
test powercycle-1.1 {higher peak in the 1 ms cycle, on its fall} -body {
    figures [powercycleOutput "the higher peak in the 1 ms cycle" \
        [fastCycle 1.28 rise] [slowCycle 1.47 fall]] \
        {vout_v {1.199 1.203} 1e-6 peak_v {1.28 1.47} 1e-6}
} -result ok

test powercycle-1.2 {higher peak in the 100 us cycle, on its fall} -body {
    figures [powercycleOutput "the higher peak in the 100 us cycle" \
        [fastCycle 1.30 fall] [slowCycle 1.27 rise]] \
        {vout_v {1.199 1.203} 1e-6 peak_v {1.30 1.27} 1e-6}
} -result ok

# Inputs that must give no figure
test powercycle-2.1 {no VOUT, no figure} -body {
    set output [powercycleOutput "no VOUT" [fastCycle 1.28 rise] [slowCycle 1.27 rise] {220u 2.1m} out]
    list [printed $output vout_v] [printed $output peak_v] \
        [string match "*powercycle: no figures*" $output]
} -result {{} {} 1}

test powercycle-2.2 {a 100 us cycle that stops at 150 us gives no figure} -body {
    set output [powercycleOutput "a short first transient" \
        [fastCycle 1.28 rise] [slowCycle 1.27 rise] {150u 2.1m}]
    list [printed $output vout_v] [printed $output peak_v] \
        [string match "*powercycle: no figures*" $output]
} -result {{} {} 1}

test powercycle-2.3 {a 1 ms cycle that stops at 1.5 ms gives no figure} -body {
    set output [powercycleOutput "a short second transient" \
        [fastCycle 1.28 rise] [slowCycle 1.27 fall] {220u 1.5m}]
    list [printed $output vout_v] [printed $output peak_v] \
        [string match "*powercycle: no figures*" $output]
} -result {{} {} 1}

test powercycle-2.4 {without the 1 ms cycle, no figure} -body {
    set output [powercycleOutput "the 100 us cycle alone" [fastCycle 1.28 rise] [slowCycle 1.27 rise] {220u}]
    list [printed $output vout_v] [printed $output peak_v] \
        [string match "*powercycle: no figures*" $output]
} -result {{} {} 1}

cleanupTests
