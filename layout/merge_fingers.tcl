# Finger merge of an extracted netlist
#
# usage: tclsh layout/merge_fingers.tcl INPUT OUTPUT
#
# Fingers of one MOS model with the same l, the same w, the same gate and body
# and the same pair of drain and source nets become one device with ng fingers
# and the summed w, as, ad, ps and pd. The kit's MOS subcircuits take w as the
# total width and as, ad, ps, pd as totals when as is given. A finger listed
# with drain and source the other way round has its as and ad, ps and pd
# exchanged before they are added. Every MOS line is written with
# pre_layout=1, and every other line is written unchanged.
#
# Magic's extraction of this kit adds almost none of the gate's overlap and
# fringe capacitance, which the kit's pre_layout=0 takes out of the model, so
# the merged netlists keep the model's own estimate (pre_layout=1). At tt,
# VIN 3.3 V and VOUT 1.2 V the merged pass device has 63 fF of gate-drain
# capacitance at VG = 2.9 V with pre_layout=0 and 204 fF with pre_layout=1,
# against 48.7 fF of extracted wiring from VG to VOUT (runs/extraction.md).
#
# Magic's 120 fingers of ldo_pass against the merged device, tt, 25 C,
# VIN 2.7 V, each figure from ngspice on build/extracted/ldo_pass.spice and
# ldo_pass_merged.spice, both with pre_layout=0 as Magic writes it, gate and
# drain capacitance from the imaginary part of the port current at 1 MHz:
#
#   VG, VOUT        I(VIN), fingers / merged    Cgg (pF)         Cdd (pF)
#   0.4, 2.6 V      14.660 / 14.660 mA          2.2686 / 2.2686  1.442 / 2.168
#   1.8, 1.2 V      3.3390 / 3.3390 mA          1.6905 / 1.6905  0.498 / 0.671
#   2.7, 1.2 V      43.0 / 42.8 pA              1.0411 / 1.0411  0.496 / 0.496
#
# The merged device keeps the current, the gate capacitance and the off-state
# drain capacitance. Its drain capacitance while it conducts is larger because
# the kit's model gives a device of ng fingers 160 Ohm of gate resistance,
# where the 120 fingers in parallel have 1.7 Ohm (real part of the gate's
# impedance at 100 MHz), and gm times that resistance times Cgd adds to Cdd.
# The schematic's device (ng = 120) carries the same 160 Ohm.

namespace eval merge {
    variable summed {w as ad ps pd}
}

proc merge::fail {message} {
    return -code error -errorcode MERGE "merge: $message"
}

# Read a SPICE number with an optional scale suffix, or fail
source [file join [file dirname [file normalize [info script]]] spice_number.tcl]
interp alias {} ::merge::number {} ::spice::number merge

# Give a MOS line the model's own overlap capacitance
proc merge::prelayout {line} {
    if {[regsub -nocase {(\s)pre_layout=\S+} $line {\1pre_layout=1} line] == 0} {
        append line " pre_layout=1"
    }
    return $line
}

proc merge::micro {value} {return "[format %.6g [expr {$value * 1e6}]]u"}
proc merge::pico {value} {return "[format %.6g [expr {$value * 1e12}]]p"}

# Split an instance line into name, nets, model and an ordered parameter dict
proc merge::instance {line where} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -regexp $words {=}]
    if {$first < 0} {set first [llength $words]}
    if {$first < 3} {fail "$where: no nets and model in '$line'"}
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            fail "$where: cannot read parameter '$word'"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 $first-2] [lindex $words $first-1] $parameters]
}

# Check a capacitor or resistor line: name, two nets, a value
proc merge::twoterminal {line where} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 4} {fail "$where: cannot read '$line'"}
    number [lindex $words 3] $where
}

# Exchange the drain and source sides of a finger's junctions
proc merge::exchange {values} {
    return [dict replace $values as [dict get $values ad] ad [dict get $values as] \
        ps [dict get $values pd] pd [dict get $values ps]]
}

# Read the lines of a netlist, continuation lines joined
proc merge::read_netlist {path} {
    if {![file exists $path]} {fail "$path does not exist"}
    if {[catch {open $path r} channel]} {fail "$path cannot be read"}
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {fail "$path is empty"}
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Merge the fingers of the lines of one netlist, returning the new lines
proc merge::fingers {lines path} {
    variable summed
    set output {}
    set groups [dict create]
    set opened 0
    set closed 0
    set devices 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set trimmed [string trim $line]
        set letter [string tolower [string index $trimmed 0]]

        # Keep blank lines, comments and dot commands
        if {$trimmed eq "" || $letter eq "*"} {
            lappend output $line
            continue
        }
        if {$letter eq "."} {
            if {[regexp -nocase {^\.subckt\s+\S+} $trimmed]} {incr opened}
            if {[regexp -nocase {^\.ends\M} $trimmed]} {incr closed}
            lappend output $line
            continue
        }
        if {$opened != $closed + 1} {fail "$where: '$trimmed' lies outside a subcircuit"}

        # Check capacitors and resistors, keep them
        if {$letter in {c r}} {
            twoterminal $trimmed $where
            lappend output $line
            continue
        }
        if {$letter ni {x m}} {fail "$where: cannot read device '$trimmed'"}

        # Read a MOS finger; other instances are kept
        lassign [instance $trimmed $where] name nets model parameters
        if {![regexp -nocase {mos} $model]} {
            lappend output $line
            continue
        }
        set line [prelayout $line]
        dict set parameters pre_layout 1
        if {[llength $nets] != 4} {fail "$where: MOS $name has [llength $nets] nets, not 4"}
        incr devices
        foreach key {w l as ad ps pd} {
            if {![dict exists $parameters $key]} {fail "$where: MOS $name has no $key"}
            dict set values $key [number [dict get $parameters $key] $where]
        }
        set ng [expr {[dict exists $parameters ng] ? [number [dict get $parameters ng] $where] : 1}]
        set multiplier [expr {[dict exists $parameters m] ? [number [dict get $parameters m] $where] : 1}]
        if {$ng != 1 || $multiplier != 1} {
            lappend output $line
            continue
        }

        # Group by model, size, nets and the other parameters
        lassign $nets drain gate source body
        set others [dict remove $parameters w l as ad ps pd]
        set key [list [string tolower $model] [format %.6g [dict get $values l]] \
            [format %.6g [dict get $values w]] $gate $body [lsort [list $drain $source]] $others]
        if {![dict exists $groups $key]} {
            # Take the body's net as the source where it is one of the pair
            if {$drain eq $body && $source ne $body} {
                lassign [list $source $drain] drain source
                set values [exchange $values]
            }
            dict set groups $key [dict create index [llength $output] name $name drain $drain \
                gate $gate source $source body $body model $model l [dict get $parameters l] \
                others $others count 0 line $line w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend output $key
        }
        if {$drain ne [dict get $groups $key drain]} {
            set values [exchange $values]
        }
        dict with groups $key {
            incr count
            foreach quantity $summed {
                set $quantity [expr {[set $quantity] + [dict get $values $quantity]}]
            }
        }
    }
    if {$opened == 0} {fail "$path holds no .subckt"}
    if {$opened != $closed} {fail "$path has [expr {$opened - $closed}] .subckt without .ends"}

    # Write one device for each group at the place of its first finger
    set merged 0
    dict for {key group} $groups {
        dict with group {
            if {$count == 1} {
                lset output $index $line
                continue
            }
            set text "$name $drain $gate $source $body $model w=[micro $w] l=$l ng=$count"
            append text " as=[pico $as] ad=[pico $ad] ps=[micro $ps] pd=[micro $pd]"
            dict for {parameter value} $others {append text " $parameter=$value"}
            lset output $index $text
            incr merged
        }
    }
    puts stderr "merge: $path: $devices MOS fingers in [dict size $groups] devices, $merged merged"
    return $output
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {fail "usage: tclsh merge_fingers.tcl INPUT OUTPUT"}
    lassign $arguments input result
    set lines [fingers [read_netlist $input] $input]
    set channel [open $result.tmp w]
    puts $channel "* Fingers merged by layout/merge_fingers.tcl from $input"
    puts $channel [join $lines \n]
    close $channel
    file rename -force $result.tmp $result
    puts stderr "merge: wrote $result"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
