# Tests of the gate capacitance arithmetic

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

proc gateCapsOutput {case devices {sweep "ac dec 20 100k 10meg"}} {
    measureOutput gate_caps $case [caseLines $case] \
        [list "set gate_caps_devices = ( $devices )" $sweep]
}

# Every figure of one device, in fF
proc deviceChecks {device gd2v9 gs2v9 gd0v4 gs0v4 tolerance} {
    set checks {}
    foreach {name value} [list cgd_2v9 $gd2v9 cgs_2v9 $gs2v9 cgd_0v4 $gd0v4 cgs_0v4 $gs0v4 \
            cdg_2v9 $gd2v9 csg_2v9 $gs2v9 cdg_0v4 $gd0v4 csg_0v4 $gs0v4] {
        lappend checks ${name}_$device $value $tolerance
    }
    return $checks
}

# Known answers
# The networks put different capacitances on VOUT and VIN and at the two gate
# levels, and add VOUT to VIN and gate to ground, which no figure may read.
test gate_caps-1.1 {the merged device's network reads back} -body {
    figures [gateCapsOutput gate_caps_known "merged1 cell"] [deviceChecks merged1 63 204 780 1530 0.01]
} -result ok

test gate_caps-1.2 {the cell reads the network and its wiring} -body {
    figures [gateCapsOutput gate_caps_known "merged1 cell"] [deviceChecks cell 111.7 335 828.7 1661 0.01]
} -result ok

test gate_caps-1.3 {the wiring is the cell less the merged device} -body {
    figures [gateCapsOutput gate_caps_known "merged1 cell"] {
        wire_gd_2v9 48.7 0.01 wire_gs_2v9 131 0.01 wire_gd_0v4 48.7 0.01 wire_gs_0v4 131 0.01
        wire_dg_2v9 48.7 0.01 wire_sg_2v9 131 0.01
    }
} -result ok

# Inputs that must give no figure
test gate_caps-2.1 {a device without gate sources gives no figure and no wiring} -body {
    set output [gateCapsOutput gate_caps_no_cell "merged1 cell"]
    list [printed $output cgd_2v9_merged1] [printed $output cgd_2v9_cell] [printed $output wire_gd_2v9] \
        [string match "*gate_caps: no figures for cell*" $output]
} -result {6.300000e+01 {} {} 1}

test gate_caps-2.2 {a sweep that stops below 1 MHz gives no figure} -body {
    set output [gateCapsOutput gate_caps_known "merged1 cell" "ac dec 20 10k 500k"]
    list [printed $output cgd_2v9_merged1] [printed $output wire_gd_2v9] \
        [string match "*gate_caps: no figures, there is no AC sweep*" $output]
} -result {{} {} 1}

test gate_caps-2.3 {no AC run, no figure} -body {
    set output [gateCapsOutput gate_caps_known "merged1 cell" "op"]
    list [printed $output cgd_2v9_merged1] [printed $output wire_gd_2v9] \
        [string match "*gate_caps: no figures, there is no AC sweep*" $output]
} -result {{} {} 1}

cleanupTests
