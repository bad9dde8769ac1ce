# Tests of the quiescent current arithmetic by branch

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Run the arithmetic on branches drawn from the supply through sense sources
# Each current is given at light and full load, in uA. The load is 1.2 V into
# 12 kOhm, and 9.9 mA more at full load, and the rest is a leak that no
# branch reads.
proc branchOutput {title args} {
    set options [dict merge {
        ea {60 70} bias {10 10} hold {4 4.5} mux {0.5 0.5} divider {40 39}
        leak {1 3} stop 80u supply Vin skip {}
    } $args]
    set netlist [list "[dict get $options supply] vin 0 3.3" \
        "Iload vin 0 pwl(0 100u 40u 100u 41u 10m)" \
        "Vout vout 0 1.2" \
        "Rload vout 0 12k"]
    set control [list "tran 20n [dict get $options stop]"]
    foreach name {ea bias hold mux divider leak} {
        lassign [dict get $options $name] light full
        lappend netlist "V$name vin $name 0" "I$name $name 0 pwl(0 ${light}u 40u ${light}u 41u ${full}u)"
        if {$name ne "leak" && $name ni [dict get $options skip]} {
            lappend control "let branch_$name = i(V$name)"
        }
    }
    measureOutput iq_branches $title $netlist $control
}

set branchFigures {ea bias hold mux divider sum total residue}

proc allFigures {output} {
    set values {}
    foreach figure $::branchFigures {
        lappend values {*}[printed $output ${figure}_light_ua] {*}[printed $output ${figure}_full_ua]
    }
    return $values
}

# Known answers, light load then full load
test iq_branches-1.1 {each branch, their sum, the total and the residue} -body {
    set output [branchOutput "five branches and a leak"]
    figures $output {
        ea_light_ua 60 1e-3 ea_full_ua 70 1e-3
        bias_light_ua 10 1e-3 bias_full_ua 10 1e-3
        hold_light_ua 4 1e-3 hold_full_ua 4.5 1e-3
        mux_light_ua 0.5 1e-3 mux_full_ua 0.5 1e-3
        divider_light_ua 40 1e-3 divider_full_ua 39 1e-3
        sum_light_ua 114.5 1e-3 sum_full_ua 124 1e-3
        total_light_ua 115.5 1e-3 total_full_ua 127 1e-3
        residue_light_ua 1 1e-3 residue_full_ua 3 1e-3
    }
} -result ok

test iq_branches-1.2 {a branch that returns current counts against the sum} -body {
    set output [branchOutput "a returning multiplexer" mux {-2 -3} leak {0 0}]
    figures $output {
        mux_light_ua -2 1e-3 mux_full_ua -3 1e-3
        sum_light_ua 112 1e-3 sum_full_ua 120.5 1e-3
        residue_light_ua 0 1e-3 residue_full_ua 0 1e-3
    }
} -result ok

# Inputs that must give no figure
test iq_branches-2.1 {a missing branch gives no figure} -body {
    set output [branchOutput "no multiplexer" skip mux]
    list [allFigures $output] [string match "*iq_branches: no figures*" $output]
} -result {{} 1}

test iq_branches-2.2 {no supply current, no figure} -body {
    set output [branchOutput "no supply current" supply Vsupply]
    list [allFigures $output] [string match "*iq_branches: no figures*" $output]
} -result {{} 1}

test iq_branches-2.3 {a transient that stops at 60 us gives no figure} -body {
    set output [branchOutput "a short transient" stop 60u]
    list [allFigures $output] [string match "*iq_branches: no figures*" $output]
} -result {{} 1}

cleanupTests
