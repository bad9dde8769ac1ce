# Tests of the finger merge

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases merge]

# Merge one case and return the exit status, the messages and the netlist
proc merge {name} {
    puts "  merging $name"
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set result [file join $temporary merge-[pid]-$name]
    file delete $result
    set status [catch {exec [info nameofexecutable] [file join $::root layout merge_fingers.tcl] \
        [file join $::cases $name] $result 2>@1} messages]
    set text ""
    if {[file exists $result]} {
        set channel [open $result r]
        set text [read $channel]
        close $channel
        file delete $result
    }
    return [list $status $messages $text]
}

# Lines of a merged netlist that start with a prefix
proc lines {text prefix} {
    set found {}
    foreach line [split $text \n] {
        if {[string match $prefix* $line]} {lappend found $line}
    }
    return $found
}

# Known sums, the exchanged finger turned round before it is added
test merge-1.1 {four fingers become one device} -body {
    lassign [merge fingers.spice] status messages text
    list $status [lindex [lines $text X0] 0]
} -result {0 {X0 VOUT VG VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10p ad=6p ps=50u pd=46u pre_layout=1}}

# Fingers of another length, width or gate keep their own lines
test merge-1.2 {different fingers are not merged} -body {
    lassign [merge fingers.spice] status messages text
    list [lines $text X4] [lines $text X5] [lines $text X6] [llength [lines $text X]]
} -result {{{X4 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=1u pre_layout=1}} {{X5 VOUT VB VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=10u l=0.5u pre_layout=1}} {{X6 VOUT VG VIN VIN sg13_hv_pmos ad=1p pd=11u as=2p ps=12u w=5u l=0.5u pre_layout=1}} 4}

# Capacitors, resistors and the subcircuit lines stay as they were
test merge-1.3 {other lines kept} -body {
    lassign [merge fingers.spice] status messages text
    list [lines $text C] [lines $text R] [lines $text .subckt] [lines $text .ends]
} -result {{{Cw0 VG VIN 1.3e-13} {Cw1 VOUT untied_substrate 1.53085e-14}} {{Rsubstrate untied_substrate 0 1m}} {{.subckt pass VIN VG VOUT VB}} {{.ends pass}}}

# The same sums whichever finger comes first, the body's net as the source
test merge-1.4 {exchanged finger first} -body {
    lassign [merge swapped_first.spice] status messages text
    list $status [lines $text X]
} -result {0 {{X2 VOUT VG VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10p ad=6p ps=50u pd=46u pre_layout=1}}}

# Fingers on two gates make two devices
test merge-1.5 {one device for each gate} -body {
    lassign [merge gate_groups.spice] status messages text
    list $status [lines $text X]
} -result {0 {{X0 OUT A VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=4p ad=2p ps=24u pd=22u pre_layout=1} {X1 OUT B VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=4p ad=2p ps=24u pd=22u pre_layout=1}}}

# Every MOS keeps the model's overlap, merged or not, with or without a switch
test merge-1.6 {pre_layout=1 on every MOS line} -body {
    set counts {}
    foreach name {fingers.spice gate_groups.spice swapped_first.spice} {
        lassign [merge $name] status messages text
        set devices [llength [lines $text X]]
        set kept [regexp -all {pre_layout=1\M} $text]
        set removed [regexp -all -nocase {pre_layout=0} $text]
        lappend counts [list $status $devices $kept $removed]
    }
    set counts
} -result {{0 4 4 0} {0 2 2 0} {0 1 1 0}}

# Inputs that must fail
foreach {number name reason} {
    2.1 absent.spice {does not exist}
    2.2 empty.spice {is empty}
    2.3 blank.spice {is empty}
    2.4 garbled_value.spice {'11x' is not a number}
    2.5 garbled_nets.spice {has 3 nets, not 4}
    2.6 missing_area.spice {has no as}
    2.7 garbled_file.spice {lies outside a subcircuit}
    2.8 unclosed.spice {without .ends}
} {
    test merge-$number "$name fails" -body {
        lassign [merge $name] status messages text
        list $status [string match "*$reason*" $messages] $text
    } -result {1 1 {}}
}

cleanupTests
