# Tests of the load step arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on VOUT drawn as a PWL source
proc loadstepOutput {title points {stop 60u}} {
    measureOutput loadstep $title \
        [list "Vout vout 0 pwl($points)" "Rload vout 0 12k"] \
        [list "tran 50n $stop"]
}

# Known answer, 106 mV dip after the rising edge and a 98.8 mV peak after the falling one
test loadstep-1.1 {known dip and peak} -body {
    set output [loadstepOutput "a known dip and peak" \
        "0 1.2 10u 1.2 10.75u 1.094 17.5u 1.15 21.25u 1.12 28.75u 1.199 40u 1.199 40.5u 1.2978 43u 1.25 45u 1.27 50u 1.2 60u 1.2"]
    figures $output {undershoot_mv 106.0 1e-3 overshoot_mv 98.8 1e-3 peak_v 1.2978 1e-6}
} -result ok

# The deepest dip and highest peak second in their windows
test loadstep-1.2 {deepest dip and highest peak last} -body {
    set output [loadstepOutput "the worst excursions last" \
        "0 1.2 10u 1.2 10.75u 1.15 17.5u 1.17 21.25u 1.08 28.75u 1.199 40u 1.199 40.5u 1.25 43u 1.23 45u 1.31 50u 1.2 60u 1.2"]
    figures $output {undershoot_mv 120.0 1e-3 overshoot_mv 111.0 1e-3 peak_v 1.31 1e-6}
} -result ok

# A rise under load and a fall after release belong to neither figure
test loadstep-1.3 {excursions on the wrong edge are ignored} -body {
    set output [loadstepOutput "excursions on the wrong edges" \
        "0 1.2 10u 1.2 10.75u 1.094 17.5u 1.15 23.5u 1.35 26.5u 1.199 40u 1.199 40.5u 1.2978 45u 1.2 52.5u 1.0 55u 1.2 60u 1.2"]
    figures $output {undershoot_mv 106.0 1e-3 overshoot_mv 98.8 1e-3 peak_v 1.2978 1e-6}
} -result ok

# Inputs that must give no figure
test loadstep-2.1 {no VOUT, no figure} -body {
    set output [measureOutput loadstep "no VOUT" \
        [list "Vout out 0 1.2" "Rload out 0 12k"] [list "tran 50n 60u"]]
    list [printed $output undershoot_mv] [printed $output peak_v] \
        [string match "*loadstep: no figures*" $output]
} -result {{} {} 1}

test loadstep-2.2 {a transient that stops at 50 us gives no figure} -body {
    set output [loadstepOutput "a short transient" \
        "0 1.2 10u 1.2 10.75u 1.094 28.75u 1.199 40u 1.199 40.5u 1.2978 45u 1.2 60u 1.2" 50u]
    list [printed $output undershoot_mv] [printed $output peak_v] \
        [string match "*loadstep: no figures*" $output]
} -result {{} {} 1}

cleanupTests
