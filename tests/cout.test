# Tests of the output capacitance arithmetic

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

proc coutOutput {case {sweep "ac dec 20 100k 10meg"}} {
    measureOutput cout $case [caseLines $case] [list $sweep]
}

# Known answers
test cout-1.1 {100 pF beside 10 kOhm reads 100 pF} -body {
    figures [coutOutput cout_known] {cout_pf 100.0 1e-3}
} -result ok

test cout-1.2 {50 pF driven with 2 V through 1 kOhm reads 50 pF} -body {
    figures [coutOutput cout_half] {cout_pf 50.0 1e-3}
} -result ok

test cout-1.3 {an inductor reads negative} -body {
    figures [coutOutput cout_inductor] {cout_pf -2533.03 0.1}
} -result ok

# Inputs that must give no figure
test cout-2.1 {no sense source, no figure} -body {
    set output [coutOutput cout_no_sense]
    list [printed $output cout_pf] [string match "*cout: no figure*" $output]
} -result {{} 1}

test cout-2.2 {a sweep that stops below 1 MHz gives no figure} -body {
    set output [coutOutput cout_known "ac dec 20 10k 500k"]
    list [printed $output cout_pf] [string match "*cout: no figure*" $output]
} -result {{} 1}

test cout-2.3 {no AC run, no figure} -body {
    set output [coutOutput cout_known "op"]
    list [printed $output cout_pf] [string match "*cout: no figure*" $output]
} -result {{} 1}

cleanupTests
