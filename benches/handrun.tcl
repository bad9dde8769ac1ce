# Hand run of a deck on a signoff run's models and cells
#
# usage: tclsh benches/handrun.tcl RUN DECK OUT
#
# RUN is the folder of one signoff run (spec/BENCH/SETTING under --out), which
# holds run.sp and cells.spice. The deck is written into OUT behind the run's
# header and simulated there with the run's ngspice start-up file, so it sees
# the corner, the options, the OSDI models and the netlists that signoff used.

namespace eval handrun {
    variable benches [file dirname [file normalize [info script]]]
}

proc handrun::fail {message} {
    return -code error -errorcode HANDRUN "handrun: $message"
}

proc handrun::readText {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc handrun::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take the run's header, every line between its title and its cells
proc handrun::header {run} {
    set lines [split [readText [file join $run run.sp]] \n]
    set end [lsearch -regexp $lines {^\.include\s+"?cells\.spice"?\s*$}]
    if {$end < 1} {fail "$run/run.sp includes no cells.spice"}
    return [lrange $lines 1 $end-1]
}

# Find the start-up file that signoff wrote for the run
proc handrun::initFolder {run} {
    set folder [file normalize $run]
    while {$folder ne [file dirname $folder]} {
        if {[file exists [file join $folder spice .spiceinit]]} {
            return [file join $folder spice]
        }
        set folder [file dirname $folder]
    }
    fail "no spice/.spiceinit above $run"
}

# Give every include of the deck a whole path
# A name in the replacements dict is taken from there, any other relative to
# the deck, and a missing file fails here rather than as an ngspice warning.
proc handrun::body {deck replacements} {
    set lines [split [string trimright [readText $deck] \n] \n]
    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[dict exists $replacements $name]} {
                set path [dict get $replacements $name]
            } else {
                set path [file normalize [file join $folder $name]]
            }
            if {![file readable $path]} {fail "$deck includes $name, which is not at $path"}
            set line ".include $path"
        }
        lappend body $line
    }
    return $body
}

# Write OUT/NAME.sp from the run and the deck's body, with the cells beside it
proc handrun::write {run deck out name body} {
    file mkdir $out
    file copy -force [file join $run cells.spice] [file join $out cells.spice]
    set title "* [file tail $deck] on the cells of [file normalize $run]"
    set text [join [list $title {*}[header $run] ".include cells.spice" {*}$body] \n]
    if {![regexp -nocase {\n\.end\s*$} $text]} {append text "\n.end"}
    writeText [file join $out $name.sp] "$text\n"
    return [file join $out $name.sp]
}

# Lines of an ngspice log that make its figures worthless
proc handrun::errors {text} {
    set pattern {^\s*(error|fatal)\b|error:|no such vector|not found|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|too (few|many) parameters|failed!$|is not a valid}
    return [lsearch -all -inline -nocase -regexp [split $text \n] $pattern]
}

# Run a written deck in its folder and return the log, or fail
proc handrun::simulate {run deckPath} {
    set deckPath [file normalize $deckPath]
    set folder [file dirname $deckPath]
    set log [file rootname $deckPath].log
    puts "handrun: ngspice -b $deckPath"
    set saved [array get ::env]
    set ::env(SPICE_USERINIT_DIR) [initFolder $run]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deckPath] > $log 2>@1}]
    cd $here
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    set text [readText $log]
    set found [errors $text]
    if {$status || [llength $found]} {
        fail "ngspice failed on $deckPath ([join [lrange $found 0 2] {; }]), see $log"
    }
    return $text
}

# Lines that a deck prints as its figures or messages
proc handrun::figures {text prefix} {
    return [lsearch -all -inline -regexp [split $text \n] "^\\s*(\\w+\\s*=\\s*\\S+\\s*\$|$prefix:)"]
}

proc handrun::main {arguments} {
    if {[llength $arguments] != 3} {fail "usage: tclsh benches/handrun.tcl RUN DECK OUT"}
    lassign $arguments run deck out
    set name [file rootname [file tail $deck]]
    set path [write $run $deck $out $name [body $deck {}]]
    set text [simulate $run $path]
    puts [join [figures $text $name] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {handrun::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
