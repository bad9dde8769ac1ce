# Tests of the gate-voltage check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Run benches/gates.sp on a stand-in macro at 3.6 V and return what it prints
proc gatesOutput {name} {
    puts "  running the gates testbench on $name"
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary gates-[pid]-$name]
    file mkdir $folder
    set channel [open [file join $::root benches gates.sp] r]
    set bench [read $channel]
    close $channel
    regsub {^[^\n]*\n} $bench {} bench
    regsub -all {\.include pins\.inc} $bench ".include [file join $::root benches pins.inc]" bench
    regsub -all {\.include \.\./spice/ldo\.spice} $bench {} bench
    regsub -all {\{vdd\}} $bench 3.6 bench

    set deck [file join $folder gates.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* Gates testbench on $name" \
        ".control" \
        "pre_osdi [file join $::kit osdi psp103.osdi]" \
        ".endc" \
        ".lib [file join $::kit models cornerMOShv.lib] mos_tt" \
        ".param vdd=3.6" \
        ".include [file join $::root tests cases $name.spice]" \
        $bench] \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    file delete -force $folder
    return $output
}

proc figure {output} {
    if {[regexp -line {^max_gate_v = (\S+)$} $output -> value]} {
        return [format %.3f $value]
    }
    return none
}

proc worst {output} {
    regexp -line {the largest on (\S+)$} $output -> device
    return [expr {[info exists device] ? $device : "none"}]
}

# Known answer, the largest gate-source voltage on the first device
test gates-1.1 {largest first, VIN from gate to source} -body {
    set output [gatesOutput gates_largest_first]
    list [figure $output] [worst $output]
} -result {3.600 n.xdut.xa.nsg13_hv_nmos}

# The same voltage as a gate-drain voltage on the last device
test gates-1.2 {largest last, VIN from gate to drain} -body {
    set output [gatesOutput gates_largest_last]
    list [figure $output] [worst $output]
} -result {3.600 n.xdut.xc.nsg13_hv_nmos}

# A macro with no MOS gives no figure
test gates-1.3 {no device, no figure} -body {
    set output [gatesOutput gates_no_device]
    list [figure $output] [string match "*no MOS device found*" $output]
} -result {none 1}

cleanupTests
