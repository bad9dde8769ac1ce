# Tests of the resistor-body split

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases split]

# Split one case's couplings and return the exit status, the messages and the netlist
proc split_case {name {ext known_ext.txt} {magic known_magic.spice}} {
    puts "  splitting the couplings of $name with $ext"
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set result [file join $temporary split-[pid]-$name]
    file delete $result
    set status [catch {exec [info nameofexecutable] [file join $::root layout split_couplings.tcl] \
        [file join $::cases $name] $result [file join $::cases $ext] [file join $::cases $magic] 2>@1} messages]
    set text ""
    if {[file exists $result]} {
        set channel [open $result r]
        set text [read $channel]
        close $channel
        file delete $result
    }
    return [list $status $messages $text]
}

# List every capacitor as its two nets in order and its value in fF
proc capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> one two value]} {
            lappend found [list {*}[lsort [list $one $two]] [format %.3f [expr {$value * 1e15}]]]
        }
    }
    return [lsort $found]
}

# Known sums on three resistors A - net_1_2 - net_3_2 - B with bodies net_0_0,
# net_2_0 and net_4_0, the middle body coupled to both others
set known [list {A B 5.000} {A GND 1.700} {A net_1_2 0.700} {A net_3_2 0.200} {B GND 1.500} {B net_1_2 0.400} \
    {B net_3_2 0.400} {GND net_1_2 1.250} {GND net_3_2 1.500} {net_1_2 net_3_2 0.300}]

test split-1.1 {every pair of nets gets its known sum, including the quarters between bodies} -body {
    lassign [split_case known.spice] status messages text
    list $status [capacitors $text]
} -result [list 0 $known]

test split-1.2 {the nets of a capacitor in either order} -body {
    lassign [split_case order.spice] status messages text
    list $status [capacitors $text]
} -result [list 0 $known]

test split-1.3 {devices and subcircuit lines stay, body nets and their ties are gone} -body {
    lassign [split_case known.spice] status messages text
    list [regexp -line {^X1 net_1_2 net_3_2 GND rppd l=1.58u w=2u$} $text] \
        [regexp -line {^X3 B A GND GND sg13_hv_nmos w=1u l=0.5u pre_layout=0$} $text] \
        [regexp -line {^\.subckt cell A B GND$} $text] [regexp -line {^\.ends cell$} $text] \
        [regexp {net_[024]_0} $text] [regexp -line {^Rfloat} $text] \
        [string match "*3 resistor bodies, 9 capacitors in, 10 out*" $messages] \
        [string match "*12.95 fF of 13.75 fF kept*" $messages]
} -result {1 1 1 1 0 0 1 1}

# Inputs that must fail
test split-2.1 {a missing file fails} -body {
    lassign [split_case no_such.spice] status messages text
    list $status [string match "*does not exist*" $messages] $text
} -result {1 1 {}}

test split-2.2 {an empty file fails} -body {
    lassign [split_case empty.spice] status messages text
    list $status [string match "*is empty*" $messages] $text
} -result {1 1 {}}

test split-2.3 {a value that is not a number fails} -body {
    lassign [split_case garbled_value.spice] status messages text
    list $status [string match "*'three' is not a number*" $messages] $text
} -result {1 1 {}}

test split-2.4 {a floating net that is the body of no resistor fails} -body {
    lassign [split_case no_resistor.spice] status messages text
    list $status [string match "*floating net net_9_9 is the body of no resistor*" $messages] $text
} -result {1 1 {}}

test split-2.5 {a body that belongs to two resistors fails} -body {
    lassign [split_case known.spice two_resistors_ext.txt] status messages text
    list $status [string match "*body a_400_0# belongs to two resistors*" $messages] $text
} -result {1 1 {}}

test split-2.6 {a body whose capacitors differ from Magic's fails} -body {
    lassign [split_case differ.spice] status messages text
    list $status [string match "*capacitors of net_2_0 are not those of its body*" $messages] $text
} -result {1 1 {}}

test split-2.7 {a subcircuit with no end fails} -body {
    lassign [split_case unclosed.spice] status messages text
    list $status [string match "*ends inside a subcircuit*" $messages] $text
} -result {1 1 {}}

test split-2.8 {a missing record of Magic fails} -body {
    lassign [split_case known.spice no_such.ext] status messages text
    list $status [string match "*no_such.ext does not exist*" $messages] $text
} -result {1 1 {}}

test split-2.9 {a capacitor with one net fails} -body {
    lassign [split_case short_line.spice] status messages text
    list $status [string match "*needs two nets and a value*" $messages] $text
} -result {1 1 {}}

test split-2.10 {a netlist with no subcircuit fails} -body {
    lassign [split_case no_subcircuit.spice] status messages text
    list $status [string match "*holds 0 subcircuits*" $messages] $text
} -result {1 1 {}}

cleanupTests
