# Tests of the model testbench's extraction

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

# Report progress on stdout, because tcltest counts a test file that writes
# to stderr as one that stopped
proc model::say {message} {
    puts "    model: $message"
}
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work

# Write a variant of a case file with one line replaced
proc variant {name file pattern replacement} {
    set channel [open [file join $::cases $file] r]
    set text [read $channel]
    close $channel
    set changed [regsub -line -- $pattern $text $replacement text]
    if {$changed != 1} {
        error "the pattern $pattern is not in $file"
    }
    set path [file join $::work $name.$file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the comparison on a case and return its result or its error
proc compareCase {name {cells {}} {header {}} {top {}}} {
    puts "  comparing model and circuit on the $name case"
    foreach {variable file} {cells cells.spice header header.spice top top.spice} {
        if {[set $variable] eq ""} {
            set $variable [file join $::cases $file]
        }
    }
    if {[catch {model::compare $header $cells $top [file join $::work $name] 3.3 10e-3} result]} {
        return [list error $result]
    }
    return $result
}

# Compare extracted parameters with known values to a relative tolerance
proc known {parameters expected tolerance} {
    foreach {name value} $expected {
        set got [dict get $parameters $name]
        if {abs($got - $value) > $tolerance * abs($value)} {
            return "$name is $got, expected $value"
        }
    }
    return ok
}

set knownCase [compareCase known]

# Known answers
test model-1.1 {the amplifier's values come back from its block} -body {
    known [dict get $knownCase parameters] {gm_ea 200e-6 r_ea 5e6 a_vin 1.5 c_ea 0.3e-12 c_ea_vin 0.2e-12} 0.005
} -result ok

test model-1.2 {the pass device's values come back from its block} -body {
    known [dict get $knownCase parameters] {gm_pass 50e-3 gds_pass 200e-6 c_gs 2e-12 c_gd 0.2e-12 c_db 0.7e-12} 0.005
} -result ok

test model-1.3 {Miller network, divider, multiplexer and output capacitor} -body {
    known [dict get $knownCase parameters] {cc 9e-12 rz 8e3 c_ff 1e-12 beta 0.5 r_div 30e3 r_fb 10.5e3 c_fb 0.5e-12 c_fb_vin 0.5e-12 tau_rail 3.1831e-6 g_fb_vin 20e-9} 0.005
} -result ok

# The divider's own 1 pF and the FB capacitance seen through 15 kOhm add to 100 pF
test model-1.4 {output capacitance between 101 and 101.5 pF} -body {
    set value [dict get $knownCase parameters c_out]
    expr {$value > 101e-12 && $value < 101.5e-12}
} -result 1

test model-1.5 {a linear circuit and its model reject the supply alike} -body {
    set transistor [dict get $knownCase psrr_transistor_db]
    list [expr {abs($transistor - 24.69) < 0.05}] [expr {[dict get $knownCase psrr_delta_db] < 0.01}]
} -result {1 1}

# A factor of two and a swapped sign
test model-2.1 {twice the amplifier's transconductance reads twice} -body {
    set cells [variant double cells.spice {^Gea GND OUT INP INN 200u$} {Gea GND OUT INP INN 400u}]
    set result [compareCase double $cells]
    known [dict get $result parameters] {gm_ea 400e-6} 0.005
} -result ok

test model-2.2 {twice the pass device's output conductance reads twice} -body {
    set cells [variant gds cells.spice {^Rds VIN VOUT 5k$} {Rds VIN VOUT 2.5k}]
    set result [compareCase gds $cells]
    known [dict get $result parameters] {gds_pass 400e-6} 0.005
} -result ok

test model-2.9 {twice the feed-forward capacitance reads twice, and stays off FB's own} -body {
    set cells [variant forward cells.spice {^Cff FB VSENSE 1p$} {Cff FB VSENSE 2p}]
    set result [compareCase forward $cells]
    known [dict get $result parameters] {c_ff 2e-12 c_fb 0.5e-12 cc 9e-12} 0.005
} -result ok

test model-2.10 {a feed-forward capacitor to ground in place of VSENSE reads none} -body {
    set cells [variant grounded cells.spice {^Cff FB VSENSE 1p$} {Cff FB GND 1p}]
    set result [compareCase grounded $cells]
    expr {abs([dict get $result parameters c_ff]) < 1e-15}
} -result 1

test model-2.11 {a feed-forward reading of the wrong sign stops the extraction} -body {
    set blocks [dict get $knownCase blocks]
    dict set blocks ff_from_sense_im [expr {-[dict get $blocks ff_from_sense_im]}]
    catch {model::parameters $blocks [dict get $knownCase operating] 10e-3} message
    set message
} -match glob -result {feed-forward capacitance reads -1*e-12, below zero}

test model-2.3 {an amplifier reading of the wrong sign stops the extraction} -body {
    set blocks [dict get $knownCase blocks]
    dict set blocks ea_input_low_re [expr {-[dict get $blocks ea_input_low_re]}]
    catch {model::parameters $blocks [dict get $knownCase operating] 10e-3} message
    set message
} -match glob -result {amplifier transconductance reads -0.0002*}

test model-2.4 {a pass-device reading of the wrong sign stops the extraction} -body {
    set blocks [dict get $knownCase blocks]
    dict set blocks pass_gate_drive_re [expr {-[dict get $blocks pass_gate_drive_re]}]
    catch {model::parameters $blocks [dict get $knownCase operating] 10e-3} message
    set message
} -match glob -result {pass-device transconductance reads -0.05*}

# A top-level part that no block carries makes the two disagree, either way
test model-2.5 {5 pF from VG to ground left out of the model, transistors 3.74 dB worse} -body {
    set top [variant gate top.spice {^Xcout VOUT GND ldo_cout$} "Xcout VOUT GND ldo_cout\nCextra VG GND 5p"]
    set result [compareCase gate {} {} $top]
    set model [dict get $result psrr_model_db]
    set transistor [dict get $result psrr_transistor_db]
    list [expr {$transistor < $model}] [expr {abs([dict get $result psrr_delta_db] - 3.74) < 0.05}]
} -result {1 1}

test model-2.6 {2 pF from FB to VIN left out of the model, transistors 5.16 dB better} -body {
    set top [variant feedback top.spice {^Xcout VOUT GND ldo_cout$} "Xcout VOUT GND ldo_cout\nCextra FB VIN 2p"]
    set result [compareCase feedback {} {} $top]
    set model [dict get $result psrr_model_db]
    set transistor [dict get $result psrr_transistor_db]
    list [expr {$transistor > $model}] [expr {abs([dict get $result psrr_delta_db] - 5.16) < 0.05}]
} -result {1 1}

test model-2.7 {the supply coupling onto FB moves to its own parameter} -body {
    set cells [variant coupling cells.spice {^Csupply FB rail 0.5p$} {Csupply FB rail 1p}]
    set result [compareCase coupling $cells]
    known [dict get $result parameters] {c_fb_vin 1e-12 c_fb 0.5e-12} 0.005
} -result ok

test model-2.8 {a supply conductance into FB of the other sign reads negative} -body {
    set cells [variant sink cells.spice {^Gsupply GND FB VIN GND 20n$} {Gsupply FB GND VIN GND 20n}]
    set result [compareCase sink $cells]
    known [dict get $result parameters] {g_fb_vin -20e-9 c_fb_vin 0.5e-12} 0.005
} -result ok

# Inputs that must fail
test model-3.1 {a netlist without the pass device fails} -body {
    set cells [variant nopass cells.spice {^Gpass VIN VOUT VIN VG 50m$} {.ends ldo_pass}]
    lindex [compareCase nopass $cells] 0
} -result error

test model-3.2 {a missing header fails} -body {
    compareCase noheader {} [file join $work absent.spice]
} -match glob -result {error {cannot read *absent.spice}}

test model-3.3 {a garbled netlist fails} -body {
    set cells [variant garbled cells.spice {^Rds VIN VOUT 5k$} {Rds VIN VOUT five}]
    lindex [compareCase garbled $cells] 0
} -result error

test model-3.4 {a run that echoes no value for an expected name fails} -body {
    file mkdir [file join $work echo]
    catch {model::simulate [file join $work echo] partial [join {
        "* partial" "R1 a 0 1k" "V1 a 0 1" ".control" "op"
        {echo "model: first = 1.5"} ".endc" ".end"} \n] {first second}} message
    set message
} -result {partial.sp gave no value for second (see partial.log)}

test model-3.5 {a value that is not a number fails} -body {
    file mkdir [file join $work echo]
    catch {model::simulate [file join $work echo] word [join {
        "* word" "R1 a 0 1k" "V1 a 0 1" ".control" "op"
        {echo "model: first = many"} ".endc" ".end"} \n] {first}} message
    set message
} -result {word.sp gave "many" for first}

test model-3.6 {a missing compiled model fails} -body {
    set saved $model::osdi
    set model::osdi [file join $work absent.osdi]
    set result [compareCase noosdi]
    set model::osdi $saved
    set result
} -match glob -result {error {the compiled model *absent.osdi is missing (make model)}}

cleanupTests
