# Tests of the latch-up and wide-metal rule script

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set cases [file join $root build rules_cases]

# Draw the cases
puts "  drawing the rule cases into $cases"
puts "  [exec $python [file join $root tests cases rules_cases.py] $cases]"

# Run the rule script on one case and return its output
# The exit status is kept in rulesFailed, because a broken input must fail.
proc rulesOutput {case args} {
    puts "  running the rule script on $case"
    set ::rulesFailed [catch {
        exec $::python [file join $::root layout rules.py] [file join $::cases $case.gds] {*}$args 2>@1
    } output]
    return $output
}

# Counts of M1.e, M1.f, Mn.e, Mn.f and TM2.bR pairs, then the total
proc violations {case} {
    set output [rulesOutput $case]
    set counts {}
    foreach figure {m1_e m1_f mn_e mn_f tm2_br wide_metal} {
        lappend counts [printed $output ${figure}_violations]
    }
    return [list $::rulesFailed $counts]
}

proc distance {case expected tolerance} {
    set output [rulesOutput $case]
    list $::rulesFailed [figures $output [list lub_distance_um $expected $tolerance]]
}

set clean {0 {0 0 0 0 0 0}}

# LU.b known answers
test rules-1.1 {clean case, 3 um from the far edge to the tie and no wide-metal pair} -body {
    list [distance clean 3.0 0.02] [violations clean]
} -result [list {0 ok} $clean]

test rules-1.2 {an N+ corner 12 um from the corner of a turned tie in a subcell} -body {
    distance known 12.0 0.1
} -result {0 ok}

test rules-1.3 {an N+ end 19.8 um from the tie, inside the limit} -body {
    distance lub_inside 19.8 0.05
} -result {0 ok}

test rules-1.4 {an N+ end 20.3 um from the tie, outside the limit} -body {
    distance lub_outside 20.3 0.05
} -result {0 ok}

test rules-1.5 {the farthest point lies inside the N+ area, 10 um from a tie ring} -body {
    distance interior 10.0 0.02
} -result {0 ok}

# Unequal N+ areas and ties in both orders
test rules-1.6 {two N+ areas, the farther one first} -body {
    distance far_area_first 8.0 0.02
} -result {0 ok}

test rules-1.7 {two N+ areas, the farther one last} -body {
    distance far_area_last 8.0 0.02
} -result {0 ok}

test rules-1.8 {two ties, the nearer one first} -body {
    distance near_tie_first 3.0 0.02
} -result {0 ok}

test rules-1.9 {two ties, the nearer one last} -body {
    distance near_tie_last 3.0 0.02
} -result {0 ok}

# Shapes that are no tie or no N+ area
test rules-1.10 {an uncontacted P+ area is no tie} -body {
    distance uncontacted 3.0 0.02
} -result {0 ok}

test rules-1.11 {P+ and N+ inside NWell are neither a tie nor an N+ area} -body {
    distance nwell 3.0 0.02
} -result {0 ok}

# Each wide-metal rule broken in both orders, on every layer, and at its limits
foreach {rule index} {m1_e 0 m1_f 1 mn_e 2 mn_f 3 tm2_br 4} {
    set broken [list 0 [lreplace {0 0 0 0 0 1} $index $index 1]]
    set layerCases [expr {[string match mn_* $rule] ? [list ${rule}_metal3 ${rule}_metal4] : {}}]
    foreach {case title expected} [list \
        ${rule}_wide_first "$rule, wide line first" $broken \
        ${rule}_narrow_first "$rule, narrow line first" $broken \
        ${rule}_gap_at "$rule, gap at the space" $clean \
        ${rule}_width_under "$rule, width just under the threshold" $clean \
        ${rule}_width_at "$rule, width at the threshold" $clean \
        ${rule}_run_under "$rule, run just under the threshold" $clean \
        ${rule}_overlap_under "$rule, long lines that overlap by just under the run" $clean] {
        test rules-2.$case $title -body [list violations $case] -result $expected
    }
    foreach case $layerCases {
        test rules-2.$case "$rule on [string range $case end-5 end]" -body [list violations $case] -result $broken
    }
}

test rules-2.both_wide {two wide lines facing each other are one pair} -body {
    violations m1_e_both_wide
} -result {0 {1 0 0 0 0 1}}

test rules-2.one_pair {a pair that breaks M1.e and M1.f counts once in the total} -body {
    violations m1_ef_one_pair
} -result {0 {1 1 0 0 0 1}}

test rules-2.notch {the notch between the arms of one wide U} -body {
    violations m1_e_notch
} -result {0 {1 0 0 0 0 1}}

test rules-2.ind {TopMetal2 inside IND is not checked} -body {
    violations tm2_br_ind
} -result $clean

test rules-2.topmetal1 {TopMetal1 has no wide-metal rule} -body {
    violations tm1_not_checked
} -result $clean

# Inputs that must fail
proc failure {case pattern args} {
    set output [rulesOutput $case {*}$args]
    list $::rulesFailed [printed $output lub_distance_um] [printed $output wide_metal_violations] \
        [string match $pattern $output]
}

test rules-3.1 {a missing file} -body {
    failure missing "*missing.gds does not exist*"
} -result {1 {} {} 1}

test rules-3.2 {a text file} -body {
    failure text "*text.gds is not a GDS file*"
} -result {1 {} {} 1}

test rules-3.3 {a GDS garbled after its header} -body {
    failure garbled "*garbled.gds is not a readable GDS file*"
} -result {1 {} {} 1}

test rules-3.4 {a GDS with no cell} -body {
    failure no_cell "*has no top cell*"
} -result {1 {} {} 1}

test rules-3.5 {no N+ area to measure} -body {
    failure no_nplus "*no N+ Activ outside NWell*"
} -result {1 {} {} 1}

test rules-3.6 {no contacted tie to measure from} -body {
    failure no_tie "*no contacted substrate tie*"
} -result {1 {} {} 1}

# A cell declared to hold no N+ area
test rules-3.7 {a tie and no N+ area, declared} -body {
    set output [rulesOutput no_nplus --no-nplus]
    list $rulesFailed [printed $output lub_distance_um] [printed $output wide_metal_violations]
} -result {0 0.000 0}

test rules-3.8 {an N+ area where none is declared} -body {
    failure clean "*has N+ Activ outside NWell, which --no-nplus rules out*" --no-nplus
} -result {1 {} {} 1}

test rules-3.9 {no N+ area declared and no tie} -body {
    failure bare "*no contacted substrate tie*" --no-nplus
} -result {1 {} {} 1}

# Netlists with and without the top cell
test rules-4.1 {a netlist that defines the top cell} -body {
    set netlist [file join $cases clean.spice]
    set channel [open $netlist w]
    puts $channel ".subckt clean a b\n.ends"
    close $channel
    set output [rulesOutput clean --netlist $netlist]
    list $rulesFailed [printed $output lub_distance_um]
} -result {0 3.000}

test rules-4.2 {a netlist without the top cell} -body {
    set netlist [file join $cases other.spice]
    set channel [open $netlist w]
    puts $channel ".subckt clean_other a b\n.ends"
    close $channel
    failure clean "*has no subcircuit clean*" --netlist $netlist
} -result {1 {} {} 1}

cleanupTests
