# ldo_bias layout

# Device sizes in um, as in the schematic: type, w, l and units
# Keep every device one finger (units 1). Narrower units need more gate
# voltage than the amplifier's wide mirror fingers, which raises its currents.
set devices {
    MB0 sg13_hv_nmos 10    5   1
    MB1 sg13_hv_nmos 5     5   1
    MB5 sg13_hv_nmos 2.5   5   1
    MB4 sg13_hv_nmos 2.5   20  1
    MB2 sg13_hv_pmos 37.5  3   1
    MB3 sg13_hv_pmos 18.75 3   1
    MB6 sg13_hv_pmos 9.1   5.7 1
    DN  sg13_hv_nmos 2.5   5   1
    DP  sg13_hv_pmos 6.25  3   1
}
set rf_size {w 1 l 20}

# Terminal nets: drain gate source
set nets {
    MB0 {IBIAS IBIAS GND} MB1 {vbp vbn GND} MB5 {vcp vbn GND} MB4 {vcn vcn GND}
    MB2 {vbp vbp VIN} MB3 {vcn vbp VIN} MB6 {vcp vcp VIN}
    DN {GND GND GND} DP {VIN VIN VIN}
}

# Rows, reference in the centre and dummies at the ends
set nmos_row {DN MB4 MB1 MB0 MB5 DN}
set pmos_row {DP MB3 MB2 MB6 DP}

# Placement in um
# Each row is aligned on its diffusion edge facing the buses, so the gate pads
# of a row line up and the buses stay clear of the tall devices.
set gap 1.18
set nmos_edge 1.13
set pmos_edge 18.27
set ring_width 0.5
set ring_clearance {1.5 1.87}   ;# x and y, diffusion to the ring outside
set nmos_bus {GND 4.0 IBIAS 5.2 vbn 6.4 vcn 7.6 vbp 8.8 vcp 10.0}
set pmos_bus {vcp 11.8 vcn 13.0 vbp 14.2 VIN 15.4}
set bus_width 0.6
set ports {VIN GND IBIAS vbn vcn vbp vcp}

# Open the top cell
load ldo_bias -silent
snap internal
units microns

# Paint with the shared procedures
source [file join [file dirname [info script]] paint.tcl]

# Draw a vertical wire on one metal from y1 to y2
proc vwire {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

# Width of one unit's diffusion along the row
proc unit_length {name} {
    global size
    return [expr {[lindex $size($name) 2] + 0.68}]
}

foreach {name type w l units} $devices {
    set size($name) [list $type [expr {double($w) / $units}] $l]
}

# Place a row of units and wire each terminal to its bus
# The kit's generator puts the drain and source strips 0.19 um outside the
# channel and a gate pad 0.22 um beyond each end. Drain and source are taken
# up at the device centre, the gate at its pad on the side facing the buses.
# Returns the row's diffusion box.
proc place_row {row edge direction buses} {
    global size nets gap centre
    set width 0
    set depth 0
    foreach name $row {
        set width [expr {$width + [unit_length $name] + $gap}]
        set depth [expr {max($depth, [lindex $size($name) 1])}]
    }
    set x [expr {-($width - $gap) / 2.0}]
    foreach name $row {
        lassign $size($name) type w l
        set length [unit_length $name]
        set xc [expr {$x + $length / 2.0}]
        set y [expr {$edge - $direction * $w / 2.0}]
        set centre($name) $xc
        set cell [cell_of $type [list w $w l $l nf 1 guard 0]]
        getcell $cell child 0 0 parent ${xc}um ${y}um
        lassign [dict get $nets $name] drain gate source
        set pad [expr {$edge + $direction * 0.22}]
        foreach net [list $drain $gate $source] \
                xt [list [expr {$xc - $l / 2.0 - 0.19}] $xc [expr {$xc + $l / 2.0 + 0.19}]] \
                yt [list $y $pad $y] {
            set yb [dict get $buses $net]
            via via2 $xt $yt
            vwire metal3 $xt $yt $yb
            via via3 $xt $yb
        }
        set x [expr {$x + $length + $gap}]
    }
    set far [expr {$edge - $direction * $depth}]
    set half [expr {($width - $gap) / 2.0}]
    return [list [expr {-$half}] [expr {min($edge, $far)}] $half [expr {max($edge, $far)}]]
}

# Grow a box by the ring clearance
proc around {box} {
    global ring_clearance
    lassign $box x1 y1 x2 y2
    lassign $ring_clearance dx dy
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place the NMOS row and the PMOS row
set nmos_box [place_row $nmos_row $nmos_edge 1 $nmos_bus]
set pmos_box [place_row $pmos_row $pmos_edge -1 $pmos_bus]

# Place RF below MB1 and MB4, its vbn end 2 um from MB0
# Its contact heads lie 0.24 um beyond the body, and are taken up to metal5,
# which crosses the devices and the buses of the other nets.
set rf_end [expr {[dict get $rf_size l] / 2.0 + 0.24}]
set rf_x [expr {$centre(MB0) - [unit_length MB0] / 2.0 - 2.0 - $rf_end}]
set rf_y [expr {$nmos_edge - [lindex $size(MB1) 1] - 2.5}]
set rf_cell [cell_of rppd [dict merge $rf_size {bar 0 guard 0 nx 1}]]
getcell $rf_cell 90 child 0 0 parent ${rf_x}um ${rf_y}um
foreach net {IBIAS vbn} x [list [expr {$rf_x - $rf_end}] [expr {$rf_x + $rf_end}]] {
    via via2 $x $rf_y
    via via3 $x $rf_y
    via via4 $x $rf_y
    vwire metal5 $x $rf_y [dict get $nmos_bus $net]
    via via4 $x [dict get $nmos_bus $net]
}

# Draw the substrate ring round the NMOS row and RF
set nmos_ring [around $nmos_box]
ring hvpsubdiff hvpsubdiffcont {*}$nmos_ring

# Draw the well and its tie ring round the PMOS row
set pmos_ring [around $pmos_box]
ring hvnsubdiff hvnsubdiffcont {*}$pmos_ring
lassign $pmos_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]

# Tie each ring to its bus at both ends
foreach {ring_box edge net buses} [list $nmos_ring 3 GND $nmos_bus $pmos_ring 1 VIN $pmos_bus] {
    set y [expr {[lindex $ring_box $edge] + ($edge == 3 ? -0.25 : 0.25)}]
    foreach x [list [expr {[lindex $ring_box 0] + 0.25}] [expr {[lindex $ring_box 2] - 0.25}]] {
        via via1 $x $y
        via via2 $x $y
        vwire metal3 $x $y [dict get $buses $net]
        via via3 $x [dict get $buses $net]
    }
}

# Draw the buses and join the nets shared by both rows at the left
set left [expr {min([lindex $nmos_ring 0], [lindex $pmos_ring 0]) - 4.5}]
set right [expr {max([lindex $nmos_ring 2], [lindex $pmos_ring 2])}]
foreach buses [list $nmos_bus $pmos_bus] {
    foreach {net y} $buses {
        rect metal4 $left [expr {$y - $bus_width / 2.0}] $right [expr {$y + $bus_width / 2.0}]
    }
}
set x [expr {$left + 0.5}]
foreach net {vcp vcn vbp} {
    via via3 $x [dict get $nmos_bus $net]
    via via3 $x [dict get $pmos_bus $net]
    vwire metal3 $x [dict get $nmos_bus $net] [dict get $pmos_bus $net]
    set x [expr {$x + 1.0}]
}

# Label the ports on their buses
set index 0
foreach net $ports {
    if {[dict exists $nmos_bus $net]} {
        set y [dict get $nmos_bus $net]
    } else {
        set y [dict get $pmos_bus $net]
    }
    box ${left}um ${y}um ${left}um ${y}um
    label $net c metal4
    port make [incr index]
}

# Write the GDS
select clear
gds write ldo_bias.gds
quit -noprompt
