# Tests of the mirror headroom arithmetic and the device finder

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set devices {mt mtc ms1 ms2 mc1 mc2 ml1 ml2 mlc1 mlc2}

# Run the arithmetic on fixed nodes, TS, VG and the saturation voltage of ML2 drawn as PWL sources
# Every saturation voltage is 0.1 V except 0.12 V on MT. Away from the dips
# the least headroom is 380 mV on MT.
proc mirrorsOutput {title ts vg {satMl2 "0 0.1 100u 0.1"} {skip {}} {stop 45u}} {
    set nodes [dict create \
        vin 3.3 xdut.xea.ts "pwl($ts)" xdut.xea.tail 2.2 \
        xdut.xea.f1 0.55 xdut.xea.f2 0.6 xdut.xea.d1 1.2 \
        xdut.vg "pwl($vg)" xdut.xea.l1 2.5 xdut.xea.l2 2.6 satml2 "pwl($satMl2)"]
    set netlist {}
    set index 0
    dict for {node value} $nodes {
        if {$node ni $skip} {
            lappend netlist "Vnode[incr index] $node 0 $value" "Rnode$index $node 0 1meg"
        }
    }
    set control [list "tran 50n $stop"]
    foreach device $::devices {
        if {"sat_$device" in $skip} {
            continue
        }
        switch $device {
            mt {lappend control "let sat_mt = 0.12 + 0 * time"}
            ml2 {lappend control "let sat_ml2 = v(satml2)"}
            default {lappend control "let sat_$device = 0.1 + 0 * time"}
        }
    }
    lappend control {*}[figureLines mirrors]
    measureOutput headroom $title $netlist $control
}

proc margin {output} {
    set least [printed $output mirror_margin_mv]
    if {[llength $least] != 1} {
        return none
    }
    regexp -line {the least on (\S+)$} $output -> device
    return [list [format %.3f $least] $device]
}

set steadyTs "0 2.8 100u 2.8"
set steadyVg "0 1.4 100u 1.4"

# Known answer with no dip
test mirrors-1.1 {steady nodes give 380 mV on MT} -body {
    margin [mirrorsOutput "steady nodes" $steadyTs $steadyVg]
} -result {380.000 mt}

# Dips under load on MT (TS high) and after release on MLC2 (VG high), each the worse in turn
test mirrors-1.2 {-70 mV on MT before -30 mV on MLC2} -body {
    margin [mirrorsOutput "MT the worse" "0 2.8 29u 2.8 30u 3.25 31u 2.8 100u 2.8" "0 1.4 34u 1.4 35u 2.53 36u 1.4 100u 1.4"]
} -result {-70.000 mt}

test mirrors-1.3 {-30 mV on MT before -70 mV on MLC2} -body {
    margin [mirrorsOutput "MLC2 the worse" "0 2.8 29u 2.8 30u 3.21 31u 2.8 100u 2.8" "0 1.4 34u 1.4 35u 2.57 36u 1.4 100u 1.4"]
} -result {-70.000 mlc2}

# A saturation voltage that rises for 1 us while every node stays, as on a load edge
test mirrors-1.4 {ML2's saturation voltage rising to 0.8 V gives -100 mV on ML2} -body {
    margin [mirrorsOutput "a rising saturation voltage" $steadyTs $steadyVg "0 0.1 38u 0.1 38.5u 0.8 39u 0.1 100u 0.1"]
} -result {-100.000 ml2}

# Inputs that must give no figure
test mirrors-2.1 {no saturation voltage for MT, no figure} -body {
    set output [mirrorsOutput "no MT saturation voltage" $steadyTs $steadyVg "0 0.1 100u 0.1" sat_mt]
    list [margin $output] [string match "*mirrors: no figure*" $output]
} -result {none 1}

test mirrors-2.2 {no saturation voltage for MC1, no figure} -body {
    set output [mirrorsOutput "no MC1 saturation voltage" $steadyTs $steadyVg "0 0.1 100u 0.1" sat_mc1]
    list [margin $output] [string match "*mirrors: no figure*" $output]
} -result {none 1}

test mirrors-2.3 {no L2 node, no figure} -body {
    set output [mirrorsOutput "no L2 node" $steadyTs $steadyVg "0 0.1 100u 0.1" xdut.xea.l2]
    list [margin $output] [string match "*mirrors: no figure*" $output]
} -result {none 1}

test mirrors-2.4 {a transient that stops at 40 us gives no figure} -body {
    set output [mirrorsOutput "a short transient" $steadyTs $steadyVg "0 0.1 100u 0.1" {} 40u]
    list [margin $output] [string match "*mirrors: no figure*" $output]
} -result {none 1}

# Run the finder on a listing in a folder of its own and return its status, output and files
proc find {listing args} {
    puts "  running the mirror finder on [file tail $listing]"
    set folder [file join [temporaryDirectory] mirrors-[pid]]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec tclsh [file join $::root benches mirrors.tcl] $listing [file join $folder found] {*}$args 2>@1} output]
    set files {}
    foreach suffix {save sat} {
        set path [file join $folder found_$suffix.cir]
        if {[file exists $path]} {
            set channel [open $path r]
            lappend files $suffix [read $channel]
            close $channel
        }
    }
    file delete -force $folder
    return [list $status $output $files]
}

set listing [file join $root tests cases mirrors_listing.txt]

# Known answers: one instance, and a device drawn as two instances with drain and source swapped in one
test mirrors-3.1 {the finder saves MS1 and both instances of MT} -body {
    lassign [find $listing ms1:xdut.vbn:0:xdut.xea.f1 mt:xdut.vbp:vin:xdut.xea.ts] status output files
    set saves [regexp -all -inline -line {^save (\S+)$} [dict get $files save]]
    list $status [join [lmap {line vector} $saves {set vector}]]
} -result {0 {@n.xdut.xea.x9.nsg13_hv_nmos[vdss] @n.xdut.xea.x7.nsg13_hv_pmos[vdss] @n.xdut.xea.x8.nsg13_hv_pmos[vdss]}}

test mirrors-3.2 {the finder ignores the shorted dummy and the resistor} -body {
    lassign [find $listing ms1:xdut.vbn:0:xdut.xea.f1] status output files
    list $status [regexp -all {\nsave } [dict get $files save]] [string match "*ms1 is n.xdut.xea.x9.nsg13_hv_nmos*" $output]
} -result {0 1 1}

# Run the saturation lines of two instances on PWL stand-ins and return the vector at 1 us and 3 us
proc largest {first second} {
    lassign [find $::listing mt:xdut.vbp:vin:xdut.xea.ts] status output files
    set lines [dict get $files sat]
    set lines [string map [list \
        {@n.xdut.xea.x7.nsg13_hv_pmos[vdss]} v(first) \
        {@n.xdut.xea.x8.nsg13_hv_pmos[vdss]} v(second) \
        remcirc {}] $lines]
    regsub {^[^\n]*\n\.control\n} $lines {} lines
    regsub {\.endc\s*$} $lines {} lines
    set output [measureOutput headroom "two instances" \
        [list "Vfirst first 0 pwl($first)" "Vsecond second 0 pwl($second)"] \
        [list "tran 100n 4u" {*}[split $lines \n] \
            "meas tran sat_mt_early find sat_mt at=1u" "meas tran sat_mt_late find sat_mt at=3u"]]
    list [format %.3f [lindex [printed $output sat_mt_early] 0]] [format %.3f [lindex [printed $output sat_mt_late] 0]]
}

test mirrors-3.3 {the larger of two instances at each point, first instance higher early} -body {
    largest "0 -0.3 2u -0.3 2.1u -0.1 4u -0.1" "0 0.2 2u 0.2 2.1u 0.25 4u 0.25"
} -result {0.300 0.250}

test mirrors-3.4 {the larger of two instances at each point, second instance higher early} -body {
    largest "0 0.2 2u 0.2 2.1u 0.25 4u 0.25" "0 -0.3 2u -0.3 2.1u -0.1 4u -0.1"
} -result {0.300 0.250}

# Inputs that must stop the finder with no files
test mirrors-4.1 {a device with no instance stops the finder} -body {
    lassign [find $listing ms1:xdut.vbn:0:xdut.xea.f1 ml2:xdut.xea.d1:vin:xdut.xea.l2] status output files
    list $status [llength $files] [string match "*no instance of ml2*" $output]
} -result {1 0 1}

test mirrors-4.2 {a missing listing stops the finder} -body {
    lassign [find [file join $root tests cases no_such_listing.txt] ms1:xdut.vbn:0:xdut.xea.f1] status output files
    list $status [llength $files] [string match "*cannot read the listing*" $output]
} -result {1 0 1}

test mirrors-4.3 {a listing with no MOS instance stops the finder} -body {
    lassign [find [file join $root tests cases mirrors_garbled.txt] ms1:xdut.vbn:0:xdut.xea.f1] status output files
    list $status [llength $files] [string match "*no MOS instance*" $output]
} -result {1 0 1}

test mirrors-4.4 {a garbled device entry stops the finder} -body {
    lassign [find $listing ms1:xdut.vbn:0] status output files
    list $status [llength $files] [string match "*is not NAME:GATE:NET:NET*" $output]
} -result {1 0 1}

cleanupTests
