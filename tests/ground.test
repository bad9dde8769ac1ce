# Tests of the coupling move to ground

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ground]

# Move one case's couplings and return the exit status, the messages and the netlist
proc ground {name} {
    puts "  moving the couplings of $name"
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set result [file join $temporary ground-[pid]-$name]
    file delete $result
    set status [catch {exec [info nameofexecutable] [file join $::root layout ground_couplings.tcl] \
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

# Capacitors of a netlist as net and value in fF, sorted by net
proc capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+GND\s+(\S+)$} $line -> net value]} {
            lappend found [list $net [format %.3f [expr {$value * 1e15}]]]
        }
    }
    return [lsort -index 0 $found]
}

# Known sums: A 2 + 1, B 2 + 0.5, C 0.5 + 3
test ground-1.1 {each net gets its whole capacitance to ground} -body {
    lassign [ground couplings.spice] status messages text
    list $status [capacitors $text]
} -result {0 {{A 3.000} {B 2.500} {C 3.500}}}

test ground-1.2 {the nets of a capacitor in either order} -body {
    lassign [ground order.spice] status messages text
    list $status [capacitors $text]
} -result {0 {{A 3.000} {B 2.500} {C 3.500}}}

test ground-1.3 {devices and subcircuit lines stay, no capacitor between two nets is left} -body {
    lassign [ground couplings.spice] status messages text
    list [regexp -line {^X0 A B GND rppd l=1.58u w=2u$} $text] [regexp -line {^\.subckt cell A B GND$} $text] \
        [regexp -line {^\.ends$} $text] [regexp -line {^C\S*\s+(A|B|C)\s+(A|B|C)\s} $text] [string match "*2 couplings moved*" $messages]
} -result {1 1 1 0 1}

# Inputs that must fail
test ground-2.1 {a missing file fails} -body {
    lassign [ground no_such.spice] status messages text
    list $status [string match "*does not exist*" $messages] $text
} -result {1 1 {}}

test ground-2.2 {an empty file fails} -body {
    lassign [ground empty.spice] status messages text
    list $status [string match "*is empty*" $messages] $text
} -result {1 1 {}}

test ground-2.3 {a value that is not a number fails} -body {
    lassign [ground garbled_value.spice] status messages text
    list $status [string match "*'two' is not a number*" $messages] $text
} -result {1 1 {}}

test ground-2.4 {a capacitor with one net fails} -body {
    lassign [ground short_line.spice] status messages text
    list $status [string match "*needs two nets and a value*" $messages] $text
} -result {1 1 {}}

test ground-2.5 {a subcircuit with no end fails} -body {
    lassign [ground unclosed.spice] status messages text
    list $status [string match "*ends inside a subcircuit*" $messages] $text
} -result {1 1 {}}

test ground-2.6 {a netlist with no subcircuit fails} -body {
    lassign [ground no_subcircuit.spice] status messages text
    list $status [string match "*holds no subcircuit*" $messages] $text
} -result {1 1 {}}

cleanupTests
