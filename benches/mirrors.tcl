# Mirror device finder

# An extracted netlist renames every device and may swap drain and source, so
# each device is found in ngspice's expanded listing by its gate net and the
# two nets of its channel, in either order. A device that is not found stops
# the finder with no files written, and the testbench then prints no figure.

proc say {message} {
    puts "mirrors: $message"
}

proc stop {message} {
    say "FAILED, $message"
    exit 1
}

# Read the instances of the listing
proc instances {path} {
    if {[catch {open $path r} channel]} {
        stop "cannot read the listing: $channel"
    }
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name drain gate source body model]} {
            continue
        }
        if {![regexp -nocase {_(n|p)mos} $model]} {
            continue
        }
        lappend found [list [string tolower $name] [string tolower $drain] [string tolower $gate] [string tolower $source]]
    }
    if {[llength $found] == 0} {
        stop "the listing $path holds no MOS instance"
    }
    return $found
}

# Match each device of the table
proc match {instances table} {
    set matches {}
    foreach entry $table {
        set fields [split [string tolower $entry] :]
        if {[llength $fields] != 4 || "" in $fields} {
            stop "the device \"$entry\" is not NAME:GATE:NET:NET"
        }
        lassign $fields device gate first second
        set names {}
        foreach instance $instances {
            lassign $instance name drain instanceGate source
            if {$instanceGate ne $gate} {
                continue
            }
            if {($drain eq $first && $source eq $second) || ($drain eq $second && $source eq $first)} {
                lappend names $name
            }
        }
        if {[llength $names] == 0} {
            stop "no instance of $device with gate $gate between $first and $second"
        }
        say "$device is [join $names {, }]"
        lappend matches $device $names
    }
    return $matches
}

# Write the save and saturation files
proc write {prefix matches} {
    set saves {}
    set lets {}
    foreach {device names} $matches {
        set first 1
        foreach name $names {
            set vector "@$name\[vdss\]"
            lappend saves $vector
            if {$first} {
                lappend lets "let sat_$device = abs($vector)"
                set first 0
            } else {
                lappend lets "let sat_next = abs($vector)"
                lappend lets "let sat_$device = sat_$device + (sat_next - sat_$device) * (sat_next gt sat_$device)"
            }
        }
    }
    set saveLines {}
    foreach vector $saves {
        lappend saveLines "save $vector"
    }
    # Remove the empty circuit that ngspice's source makes of each file, so
    # that its lines act on the testbench
    foreach {suffix lines} [list save $saveLines sat $lets] {
        set channel [open ${prefix}_$suffix.cir w]
        puts $channel "mirror $suffix lines"
        puts $channel ".control"
        puts $channel "remcirc"
        puts $channel [join $lines \n]
        puts $channel ".endc"
        close $channel
    }
}

if {$argc < 3} {
    stop "usage: tclsh mirrors.tcl LISTING PREFIX NAME:GATE:NET:NET ..."
}
set table [lrange $argv 2 end]
write [lindex $argv 1] [match [instances [lindex $argv 0]] $table]
say "[llength $table] devices found"
