# Tests of the error amplifier gain arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# A stand-in amplifier of one pole: gm into R and C, driven at INP
# Its DC gain is gm R and its gain falls through 1 at pole * sqrt(gain^2 - 1).
proc amplifierNetlist {gain pole_hz} {
    set resistance 1e6
    set capacitance [expr {1.0 / (2 * acos(-1) * $resistance * $pole_hz)}]
    return [list \
        "Vac inp 0 dc 0 ac 1" \
        "Gm 0 vg inp 0 [expr {$gain / $resistance}]" \
        "Rout vg 0 $resistance" \
        "Cout vg 0 $capacitance"]
}

# Known answers
test ea_gain-1.1 {60 dB with a pole at 100 Hz crosses at 100 kHz} -body {
    set output [measureOutput ea_gain "60 dB" [amplifierNetlist 1000 100] [list "ac dec 20 0.01 1g"]]
    figures $output {dc_gain_db 60.0 0.01 ugf_hz 99999.5 200}
} -result ok

test ea_gain-1.2 {80 dB with a pole at 40 Hz crosses at 400 kHz} -body {
    set output [measureOutput ea_gain "80 dB" [amplifierNetlist 10000 40] [list "ac dec 20 0.01 1g"]]
    figures $output {dc_gain_db 80.0 0.01 ugf_hz 400000 800}
} -result ok

# Inputs that must give no figure
test ea_gain-2.1 {a sweep that starts above 0.1 Hz, no figure} -body {
    set output [measureOutput ea_gain "late start" [amplifierNetlist 1000 100] [list "ac dec 20 1 1g"]]
    list [printed $output dc_gain_db] [printed $output ugf_hz] [string match "*ea_gain: no figures*" $output]
} -result {{} {} 1}

test ea_gain-2.2 {a sweep that ends above 0 dB, no figure} -body {
    set output [measureOutput ea_gain "early end" [amplifierNetlist 1000 100] [list "ac dec 20 0.01 10k"]]
    list [printed $output dc_gain_db] [printed $output ugf_hz] [string match "*ea_gain: no figures*" $output]
} -result {{} {} 1}

test ea_gain-2.3 {no AC run, no figure} -body {
    set output [measureOutput ea_gain "no run" [amplifierNetlist 1000 100] [list "op"]]
    list [printed $output dc_gain_db] [printed $output ugf_hz] [string match "*ea_gain: no figures*" $output]
} -result {{} {} 1}

cleanupTests
