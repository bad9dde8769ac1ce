# Resistor-body couplings split onto the terminals
#
# usage: tclsh layout/split_couplings.tcl INPUT OUTPUT EXT MAGIC_SPICE
#
# INPUT is the flat netlist that signoff extract writes, EXT and MAGIC_SPICE
# are Magic's flat.ext and flat.spice of the same extraction. Magic gives each
# resistor body (rsubckt) a net of its own that only capacitors reach. A body
# sits between the voltages of its two terminals, so each of its capacitors
# is moved, half onto each terminal, as the note on resistor types in the
# extract section of the kit's Magic technology file suggests. A capacitor
# between two bodies goes a quarter onto each pair of terminals, one that ends
# on a single net is dropped, and the capacitors between two nets are summed
# into one line before the .ends. The 1 TOhm tie that signoff gives each body
# goes with the body, and every other line is written unchanged.
#
# The netlist alone does not name a body's resistor, so EXT does: the second
# quoted node of each rsubckt device line is the body, the third and fourth
# are the terminals. Their names in INPUT are found in two ways, both taken
# from how signoff writes its netlist. Terminals come from the device lines,
# which signoff writes in Magic's order with Magic's node order. A body is
# looked up under the name that signoff gives an unlabelled node,
# net_<x>_<y> in um after the position in Magic's node name. Every body's
# capacitors are then compared with Magic's, and the script stops where they
# differ, where a floating net of INPUT is the body of no resistor, and where
# one body belongs to two. A signoff that names nets otherwise stops the
# script, never misleads it. A floating net that is not a resistor body (loose
# metal) stops it too, and so does a device that signoff writes with other
# nodes than Magic's (cap_rfcmim gets a substrate, npn13G2 emitters are
# gathered).

namespace eval split {}

proc split::fail {message} {
    return -code error -errorcode SPLIT "split: $message"
}

# Read a SPICE number with an optional scale suffix, or fail
source [file join [file dirname [file normalize [info script]]] spice_number.tcl]
interp alias {} ::split::number {} ::spice::number split

proc split::slurp {path} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    return $text
}

# Parse a flat netlist into records {kind number line name nets model value}
# kind is subckt, ends, capacitor, device (an element with a model), element
# (any other element line) or other.
proc split::parse {text where} {
    set records {}
    set subcircuits 0
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set record [list kind other number $number line $line]

        if {$first eq ".subckt"} {
            if {$inside} {
                fail "$where:$number: a subcircuit inside a subcircuit"
            }
            set inside 1
            incr subcircuits
            dict set record kind subckt
            dict set record nets [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
            dict set record kind ends
        } elseif {$inside && [string index $first 0] eq "+"} {
            fail "$where:$number: a continued line, which this reader does not join: '$line'"
        } elseif {$inside && [regexp {^[a-z]} $first]} {
            dict set record name [lindex $words 0]
            if {[string index $first 0] eq "c"} {

                # Read a capacitor's two nets and value
                if {[llength $words] < 4} {
                    fail "$where:$number: a capacitor needs two nets and a value: '$line'"
                }
                dict set record kind capacitor
                dict set record nets [lrange $words 1 2]
                dict set record value [number [lindex $words 3] $where:$number]
            } else {

                # Take the nets up to the first parameter, the last of them a model unless it is a number
                set plain {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend plain $word
                }
                set last [lindex $plain end]
                if {[llength $plain] >= 2 && ![regexp -nocase {^[-+.0-9]} $last]} {
                    dict set record kind device
                    dict set record model $last
                    dict set record nets [lrange $plain 0 end-1]
                } else {
                    dict set record kind element
                    dict set record nets [lrange $plain 0 1]
                }
            }
        }
        lappend records $record
    }
    if {$subcircuits != 1} {
        fail "$where holds $subcircuits subcircuits, where a flat netlist holds one"
    }
    if {$inside} {
        fail "$where ends inside a subcircuit"
    }
    return $records
}

# Read the resistor bodies of a Magic .ext file: {body {terminal terminal}} and the unit in um
proc split::bodies {text where} {
    set unit ""
    set found {}
    set aliases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {$first eq "scale"} {
            set unit [expr {[number [lindex $line 3] $where:$number] / 100.0}]
        } elseif {$first eq "equiv"} {
            lappend aliases [regexp -all -inline {"[^"]*"} $line]
        } elseif {[regexp {^device\s+rsubckt\s} $line]} {
            set quoted {}
            foreach {- name} [regexp -all -inline {"([^"]*)"} $line] {
                lappend quoted $name
            }
            if {[llength $quoted] != 4} {
                fail "$where:$number: a resistor needs a substrate, a body and two terminals: '$line'"
            }
            lassign $quoted - body one two
            if {[dict exists $found $body]} {
                fail "$where:$number: body $body belongs to two resistors"
            }
            dict set found $body [list $one $two]
        }
    }
    if {$unit eq ""} {
        fail "$where has no scale line"
    }
    set pairs {}
    foreach pair $aliases {
        lappend pairs [string map {\" {}} $pair]
    }
    return [list $found $unit $pairs]
}

# Give the name that signoff writes for an unlabelled Magic node, from the place in its name
proc split::placed_name {node unit} {
    if {![regexp {^(\w+?)_(n?\d+)_(n?\d+)[#.]} $node -> plane x y]} {
        return ""
    }
    set place {}
    foreach part [list $x $y] {
        set um [expr {[string map {n -} $part] * $unit}]
        lappend place [format %.9g [expr {round($um * 1000) / 1000.0}]]
    }
    set name [expr {$plane in {w dw} ? "well" : "net"}]
    set word "$name@([join $place ,])[expr {$plane in {a w} ? "" : $plane}]"
    set word [regsub -all {[^\w!\[\]]+} [string map {- n} $word] _]
    return [string trim $word _]
}

proc split::key {other value} {
    return "$other [format %.6g $value]"
}

# Tie each body to its net in the netlist and its terminals, and check its capacitors
proc split::associate {records magic ext input} {
    lassign $ext bodies unit aliases

    # Map Magic's device nodes onto the netlist's, device by device
    set ours {}
    set theirs {}
    foreach record $records {
        if {[dict get $record kind] eq "device"} {lappend ours $record}
    }
    foreach record $magic {
        if {[dict get $record kind] eq "device"} {lappend theirs $record}
    }
    if {[llength $ours] != [llength $theirs]} {
        fail "$input holds [llength $ours] devices where Magic's netlist holds [llength $theirs]"
    }
    set map {}
    foreach our $ours their $theirs {
        set where "$input:[dict get $our number]"
        if {[string tolower [dict get $our model]] ne [string tolower [dict get $their model]]
                || [llength [dict get $our nets]] != [llength [dict get $their nets]]} {
            fail "$where: '[dict get $our line]' is not Magic's '[dict get $their line]'"
        }
        foreach node [dict get $their nets] net [dict get $our nets] {
            if {[dict exists $map $node] && [dict get $map $node] ne $net} {
                fail "$where: Magic's node $node is both [dict get $map $node] and $net"
            }
            dict set map $node $net
        }
    }
    foreach pair $aliases {
        lassign $pair one two
        if {[dict exists $map $one] && ![dict exists $map $two]} {dict set map $two [dict get $map $one]}
        if {[dict exists $map $two] && ![dict exists $map $one]} {dict set map $one [dict get $map $two]}
    }

    # Collect the nets held by a port, a device or a resistor to another net
    set held {}
    set floating {}
    foreach record $records {
        set kind [dict get $record kind]
        if {$kind in {subckt device}} {
            foreach net [dict get $record nets] {dict set held $net 1}
        } elseif {$kind eq "element"} {
            lassign [dict get $record nets] one two
            if {$one ne "0" && $two ne "0"} {
                dict set held $one 1
                dict set held $two 1
            }
        } elseif {$kind eq "capacitor"} {
            foreach net [dict get $record nets] {dict set floating $net 1}
        }
    }
    foreach net [dict keys $held] {dict unset floating $net}
    dict unset floating 0

    # Find each body's net and its terminals' nets
    set terminals {}
    set names {}
    dict for {body pair} $bodies {
        set net [placed_name $body $unit]
        if {$net eq "" || ![dict exists $floating $net]} continue
        set nets {}
        foreach node $pair {
            if {![dict exists $map $node]} {
                fail "$input: the resistor of body $body has its terminal $node on no device of Magic's netlist"
            }
            lappend nets [dict get $map $node]
        }
        dict set terminals $net $nets
        dict set names $body $net
    }
    foreach net [dict keys $floating] {
        if {![dict exists $terminals $net]} {
            fail "$input: floating net $net is the body of no resistor in Magic's records"
        }
    }

    # Compare every body's capacitors with Magic's
    set expected {}
    foreach record $magic {
        if {[dict get $record kind] ne "capacitor"} continue
        set value [dict get $record value]
        set ends {}
        foreach node [dict get $record nets] {
            if {[dict exists $names $node]} {
                lappend ends [dict get $names $node]
            } elseif {[dict exists $bodies $node] && $value > 0} {
                fail "$input holds no net for body $node, which has capacitors in Magic's netlist"
            } elseif {[dict exists $map $node]} {
                lappend ends [dict get $map $node]
            } else {
                lappend ends ?$node
            }
        }
        lassign $ends one two
        if {$value <= 0 || $one eq $two} continue
        foreach {net other} [list $one $two $two $one] {
            if {[dict exists $terminals $net]} {
                if {[string index $other 0] eq "?"} {
                    fail "Magic's node [string range $other 1 end] couples to a body and is on no device and no body"
                }
                dict lappend expected $net [key $other $value]
            }
        }
    }
    set found {}
    foreach record $records {
        if {[dict get $record kind] ne "capacitor"} continue
        lassign [dict get $record nets] one two
        foreach {net other} [list $one $two $two $one] {
            if {[dict exists $terminals $net]} {
                dict lappend found $net [key $other [dict get $record value]]
            }
        }
    }
    foreach net [dict keys $terminals] {
        set want [lsort [expr {[dict exists $expected $net] ? [dict get $expected $net] : {}}]]
        set have [lsort [expr {[dict exists $found $net] ? [dict get $found $net] : {}}]]
        if {$want ne $have} {
            fail "$input: the capacitors of $net are not those of its body in Magic's netlist"
        }
    }
    return $terminals
}

# Rewrite the netlist with every body's capacitors on its terminals
proc split::rewrite {records terminals input} {
    set output {}
    set sums {}
    set before 0.0
    foreach record $records {
        set kind [dict get $record kind]
        set line [dict get $record line]

        # Spread a capacitor over the terminals of its bodies
        if {$kind eq "capacitor"} {
            set value [dict get $record value]
            set before [expr {$before + $value}]
            set ends {}
            foreach net [dict get $record nets] {
                if {[dict exists $terminals $net]} {
                    lappend ends [lmap terminal [dict get $terminals $net] {list $terminal 0.5}]
                } else {
                    lappend ends [list [list $net 1.0]]
                }
            }
            foreach one [lindex $ends 0] {
                foreach two [lindex $ends 1] {
                    lassign $one a share_a
                    lassign $two b share_b
                    if {$a eq $b} continue
                    set pair [lsort [list $a $b]]
                    set sum [expr {[dict exists $sums $pair] ? [dict get $sums $pair] : 0.0}]
                    dict set sums $pair [expr {$sum + $value * $share_a * $share_b}]
                }
            }
            continue
        }

        # Drop the tie to ground of a body, which is gone, and refuse any other line on one
        if {$kind eq "element"} {
            lassign [dict get $record nets] one two
            if {[dict exists $terminals $one] || [dict exists $terminals $two]} {
                if {[string match -nocase r* [dict get $record name]] && "0" in [list $one $two]} continue
                fail "$input:[dict get $record number]: '$line' touches a resistor body"
            }
        }

        # Write the summed capacitors before the end
        if {$kind eq "ends"} {
            set index 0
            foreach pair [lsort [dict keys $sums]] {
                set value [dict get $sums $pair]
                if {$value != 0} {
                    lappend output [format "Csplit%d %s %s %.6g" [incr index] {*}$pair $value]
                }
            }
            set written $index
        }
        lappend output $line
    }
    set after 0.0
    dict for {pair value} $sums {set after [expr {$after + $value}]}
    return [list [join $output \n] $written $before $after]
}

proc split::main {arguments} {
    if {[llength $arguments] != 4} {
        fail "usage: tclsh layout/split_couplings.tcl INPUT OUTPUT EXT MAGIC_SPICE"
    }
    lassign $arguments input output ext_path magic_path

    # Read the netlist and Magic's records
    set records [parse [slurp $input] $input]
    set ext [bodies [slurp $ext_path] $ext_path]
    set magic [parse [slurp $magic_path] $magic_path]

    # Tie the bodies to their resistors and split their capacitors
    set terminals [associate $records $magic $ext $input]
    lassign [rewrite $records $terminals $input] text written before after
    set capacitors [llength [lmap record $records {
        if {[dict get $record kind] eq "capacitor"} {set record} else continue}]]
    puts "split: $input: [dict size $terminals] resistor bodies, $capacitors capacitors in, $written out"
    puts [format "split: %.4g fF of %.4g fF kept, the rest ran from a body to its own terminal" \
        [expr {$after * 1e15}] [expr {$before * 1e15}]]

    set channel [open $output w]
    puts $channel "* Resistor-body couplings split onto the terminals by layout/split_couplings.tcl from $input"
    puts -nonewline $channel $text
    close $channel
    puts "split: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {split::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
