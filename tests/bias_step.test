# Tests of the bias_step device search and headroom arithmetic

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Take the device groups and the drain-source lets from the testbench itself
set channel [open [file join $root benches bias_step.sp] r]
set deck [read $channel]
close $channel
regexp {groups="([^"]+)"} $deck -> groups
set vdsLets [regexp -all -inline -line {^let vds_.*$} $deck]

# Run the search and the arithmetic on stand-in nodes
# Devices are named after the nodes that carry their saturation voltage, so
# the search's lets read those nodes. ML1's dip peaks at 21 to 25 us, MS1's
# second device at 31 to 35 us, and its first at 46 to 50 us, while F1 is high.
proc stepOutput {title listing dipB peakD {skip {}} {stop 60u}} {
    set nodes [dict create \
        vin 3.3 \
        xea.f1 "pwl(0 0.3 44u 0.3 45u 0.4 51u 0.4 52u 0.3)" \
        xea.f2 0.35 xea.l1 3.1 xea.l2 3.05 \
        sat_a "pwl(0 0.22 45u 0.22 46u 0.33 50u 0.33 51u 0.22)" \
        sat_b "pwl(0 0.15 30u 0.15 31u $dipB 35u $dipB 36u 0.15)" \
        sat_c 0.2 \
        sat_d "pwl(0 0.12 20u 0.12 21u $peakD 25u $peakD 26u 0.12)" \
        sat_e 0.1 sat_f 0.15 sat_x 0.5 sat_y 0.5 sat_z 0.5]
    set netlist {}
    set index 0
    dict for {node value} $nodes {
        if {$node ni $skip} {
            lappend netlist "Vnode[incr index] $node 0 $value" "Rnode$index $node 0 1meg"
        }
    }
    set saves [file tempfile savesName saves.cir]
    set forms [file tempfile formsName forms.cir]
    close $saves
    close $forms
    set control [list \
        "tran 100n $stop" \
        "shell awk -v groups=\"$::groups\" -v template=%s -v saves=$savesName -v forms=$formsName -f [file join $::root benches findmos.awk] [file join $::root tests cases $listing.txt]" \
        "source $formsName" \
        {*}$::vdsLets]
    set output [measureOutput bias_step $title $netlist $control]
    file delete $savesName $formsName
    return $output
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
test bias_step-1.1 {MS1's second device dips to 30 mV, below ML1's 50 mV} -body {
    least [stepOutput "MS1 the worse" bias_step_listing 0.27 0.15]
} -result {30.000 ms1}

test bias_step-1.2 {ML1's first device dips to 30 mV, below MS1's 70 mV} -body {
    least [stepOutput "ML1 the worse" bias_step_listing 0.2 0.17]
} -result {30.000 ml1}

test bias_step-1.3 {the search finds each device once, and no device on other nets} -body {
    set output [stepOutput "the devices found" bias_step_listing 0.27 0.15]
    lsort [regexp -all -inline {findmos: \S+ is \S+} $output]
} -result {{findmos: ml1 is v(sat_d)} {findmos: ml1 is v(sat_e)} {findmos: ml2 is v(sat_f)} {findmos: ms1 is v(sat_a)} {findmos: ms1 is v(sat_b)} {findmos: ms2 is v(sat_c)}}

# Inputs that must give no figure
test bias_step-2.1 {no ML2 in the listing, no figure} -body {
    set output [stepOutput "no ML2 device" bias_step_no_ml2 0.27 0.15]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

test bias_step-2.2 {no L2 node, no figure} -body {
    set output [stepOutput "no L2 node" bias_step_listing 0.27 0.15 xea.l2]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

test bias_step-2.3 {a transient that stops at 50 us gives no figure} -body {
    set output [stepOutput "a short transient" bias_step_listing 0.27 0.15 {} 50u]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

test bias_step-2.4 {an empty listing gives no figure} -body {
    set output [stepOutput "an empty listing" bias_step_empty 0.27 0.15]
    list [least $output] [string match "*bias_step: no figure*" $output]
} -result {none 1}

cleanupTests
