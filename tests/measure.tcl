# Shared procedures of the measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]

# Run a stimulus deck that ends in a bench's arithmetic and return the output
# The stimulus is a list of netlist lines, then a list of control lines ahead of
# the include. An ngspice error status is kept in spiceFailed and not raised,
# because a deck without an analysis must be able to show that it prints nothing.
proc measureOutput {bench title netlist control} {
    puts "  running the $bench arithmetic on $title"
    set channel [file tempfile deck $bench.sp]
    puts $channel [join [list \
        "* $bench arithmetic on $title" \
        {*}$netlist \
        ".control" \
        "set num_threads=1" \
        {*}$control \
        ".include [file join $::root benches $bench.meas]" \
        ".endc" \
        ".end"] \n]
    close $channel

    set ::spiceFailed [catch {exec ngspice -b $deck 2>@1} output]
    file delete $deck
    return $output
}

# Every value printed for a figure, in the order printed
proc printed {output figure} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# Compare printed values with known ones, in order, to a tolerance
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "printed {$values}, expected {$expected}"
    }
    foreach value $values known $expected {
        if {![string is double -strict $value] || abs($value - $known) > $tolerance} {
            return "printed {$values}, expected {$expected}"
        }
    }
    return ok
}

# Check several figures at once, given as figure, expected list and tolerance
proc figures {output checks} {
    foreach {figure expected tolerance} $checks {
        set result [near [printed $output $figure] $expected $tolerance]
        if {$result ne "ok"} {
            return "$figure $result"
        }
    }
    return ok
}

# Lines of a testbench's control block that set up its arithmetic
# The headroom testbenches form vds_NAME and name their devices and figure in
# the deck itself, so the tests run exactly those lines.
proc figureLines {bench} {
    set channel [open [file join $::root benches $bench.sp] r]
    set deck [read $channel]
    close $channel
    return [regexp -all -inline -line {^(?:let vds_|set headroom_|let headroom_stop).*$} $deck]
}
