# Coupling capacitors of an extracted netlist moved to ground
#
# usage: tclsh layout/ground_couplings.tcl INPUT OUTPUT [GROUND]
#
# Every capacitor of a subcircuit adds its value to each of its nets that is
# not GROUND (default GND), and each net then gets one capacitor to GROUND
# with its sum, written before the .ends. Every other line is written
# unchanged, so each net keeps its whole capacitance.
#
# The divider's nets are held by its own string at 7.5 kOhm or less, so a few
# fF between two of them acts only above 1 GHz. Magic's 1607 couplings among
# its 149 nets made every simulation of the macro about a seventh slower.

namespace eval ground {}

proc ground::fail {message} {
    return -code error -errorcode GROUND "ground: $message"
}

# Read a SPICE number with an optional scale suffix, or fail
source [file join [file dirname [file normalize [info script]]] spice_number.tcl]
interp alias {} ::ground::number {} ::spice::number ground

# Rewrite the text of a netlist
proc ground::rewrite {text ground where} {
    set output {}
    set inside 0
    set moved 0
    set subcircuits 0
    set added {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set here "$where:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # Open and close a subcircuit
        if {$first eq ".subckt"} {
            set inside 1
            incr subcircuits
            set added {}
        } elseif {$first eq ".ends"} {
            set index 0
            foreach net [lsort [dict keys $added]] {
                lappend output [format "Cground%d %s %s %.6g" [incr index] $net $ground [dict get $added $net]]
            }
            set inside 0
        } elseif {$inside && [string match -nocase c* $first]} {

            # Add a capacitor to the sums of its nets
            if {[llength $words] < 4} {
                fail "$here: a capacitor needs two nets and a value: '$line'"
            }
            lassign $words name one two value
            set value [number $value $here]
            foreach net [list $one $two] {
                if {$net ne $ground} {
                    set sum [expr {[dict exists $added $net] ? [dict get $added $net] : 0.0}]
                    dict set added $net [expr {$sum + $value}]
                }
            }
            if {$one ne $ground && $two ne $ground} {
                incr moved
            }
            continue
        }
        lappend output $line
    }
    if {$subcircuits == 0} {
        fail "$where holds no subcircuit"
    }
    if {$inside} {
        fail "$where ends inside a subcircuit"
    }
    return [list [join $output \n] $moved]
}

proc ground::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        fail "usage: tclsh layout/ground_couplings.tcl INPUT OUTPUT \[GROUND\]"
    }
    lassign $arguments input output ground
    if {$ground eq ""} {set ground GND}
    if {![file exists $input]} {
        fail "$input does not exist"
    }
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$input is empty"
    }

    lassign [rewrite $text $ground $input] result moved
    puts "ground: $input: $moved couplings moved to $ground"
    set channel [open $output w]
    puts $channel "* Couplings moved to $ground by layout/ground_couplings.tcl from $input"
    puts -nonewline $channel $result
    close $channel
    puts "ground: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ground::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
