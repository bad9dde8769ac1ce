# Tests of the model records

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]
source [file join $root tests cases records_cases.tcl]
set work [file join $root build tests records]
writeRecordCases $work

proc records::say {message} {
    puts "    records: $message"
}

# Write a record and return the line of the agreement table
proc agreement {folders} {
    set output [file join $::work record.md]
    records::write $folders $output "a test"
    set channel [open $output r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "| model against transistors |*" $line]} {
            return [lrange [split $line |] 2 end-1]
        }
    }
    return "no agreement line"
}

# Known answers
test records-1.1 {a value halfway along a decade is read on a log axis} -body {
    records::valueAt {10 0.0 1000 20.0} 100
} -result 10.0

test records-1.2 {a value at a point of the curve is that point} -body {
    records::valueAt {10 1.0 100 2.0 1000 3.0} 100
} -result 2.0

# The largest difference is the same whichever run is read first
test records-2.1 {differences of 2 and 3 dB give 3 dB, low run first} -body {
    lsort -unique [agreement [list [file join $work low] [file join $work high]]]
} -result {{ 3.0 }}

test records-2.2 {differences of 2 and 3 dB give 3 dB, high run first} -body {
    lsort -unique [agreement [list [file join $work high] [file join $work low]]]
} -result {{ 3.0 }}

test records-2.3 {the settings come from the run folder's name} -body {
    records::settings /x/spec/model/fast_iload_0.0001_temp_-40.0_vdd_3.6
} -result {corner fast iload 0.0001 temp -40.0 vdd 3.6}

# Inputs that must fail
test records-3.1 {a missing curve fails} -body {
    catch {records::readCurve [file join $work absent.txt]} message
    set message
} -match glob -result {cannot read *absent.txt}

test records-3.2 {a garbled line fails} -body {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel " 1.0e+01  6.0e+01 \n 1.0e+02  sixty \n 1.0e+03  6.0e+01 "
    close $channel
    catch {records::readCurve $path} message
    set message
} -match glob -result {*garbled.txt has a line that is not a frequency and a value*}

test records-3.3 {a frequency outside the curve fails} -body {
    catch {records::valueAt {10 0.0 1000 20.0} 1e4} message
    set message
} -result {1e4 Hz lies outside the curve (10 to 1000 Hz)}

test records-3.4 {a folder with no runs fails} -body {
    catch {records::write [list [file join $work absent]] [file join $work none.md] "a test"} message
    set message
} -match glob -result {no model runs under *absent}

test records-3.5 {a log without the model's parameters fails} -body {
    set path [file join $work short.log]
    set channel [open $path w]
    puts $channel "model:   gm_ea     0.0003"
    close $channel
    catch {records::parameters $path} message
    set message
} -match glob -result {*short.log reports no cc}

cleanupTests
