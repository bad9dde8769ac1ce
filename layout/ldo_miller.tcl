# ldo_miller layout

# Sizes in um, as in the schematic
set units 2
set side 54.7
set rz_size {w 1 l 30.27}
set ff_side 26.0

# Straps, resistor and ring in um
# The TopMetal1 strap keeps 2 um from the top plates (TM1.b asks 1.64 um), and
# the Metal5 strap 1.2 um from the bottom plates, above the 0.6 um that a line
# wider than 10 um needs beside it.
set strap_width 4.0
set top_gap 2.0
set bottom_gap 1.2
set rz_gap 3.0
set ff_gap 3.0
set ring_width 0.5
set ring_margin 2.0

# Open the top cell
load ldo_miller -silent
snap internal
units microns

# Paint with the shared procedures
source [file join [file dirname [info script]] paint.tcl]

# Make a device with the kit's generator and return its cell
proc device {type params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}[dict merge [sg13g2::${type}_defaults] $params]
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# Place the Cc units in one row, centred on the origin
# Magic's generator clamps a side to 30 um, below the unit, so its limits are
# raised. guard stays 0, because a guard ring makes the unit a cap_rfcmim.
set cc_cell [device cap_cmim [list w $side l $side nx $units ny 1 wmax 75 lmax 75 guard 0 doports 0]]
getcell $cc_cell child 0 0 parent 0um 0um
set pitch [expr {$side + 1.8}]
set half_width [expr {($units * ($side + 1.2) + ($units - 1) * 0.6) / 2.0}]
set half_height [expr {($side + 1.2) / 2.0}]
set centres {}
for {set unit 0} {$unit < $units} {incr unit} {
    lappend centres [expr {($unit - ($units - 1) / 2.0) * $pitch}]
}

# Join the top plates to VG on a TopMetal1 strap above the row
set plate_top [expr {$half_height - 0.8}]
set vg_low [expr {$plate_top + $top_gap}]
set vg_high [expr {$vg_low + $strap_width}]
foreach x $centres {
    rect metal6 [expr {$x - 0.82}] [expr {$plate_top - 0.5}] [expr {$x + 0.82}] [expr {$vg_low + 0.5}]
}
rect metal6 -$half_width $vg_low $half_width $vg_high

# Join the bottom plates to vz on a Metal5 strap below the row
# The bottom plate, with the larger capacitance to the substrate, stays off VG.
set vz_high [expr {-$half_height - $bottom_gap}]
set vz_low [expr {$vz_high - $strap_width}]
foreach x $centres {
    rect metal5 [expr {$x - 0.5}] [expr {$vz_high - 0.5}] [expr {$x + 0.5}] [expr {-$half_height + 0.5}]
}
rect metal5 -$half_width $vz_low $half_width $vz_high

# Place Cff beside the row, its top plate on FB and its bottom plate on VSENSE
set ff_half [expr {($ff_side + 1.2) / 2.0}]
set ff_x [expr {$half_width + $ff_gap + $ff_half}]
set ff_cell [device cap_cmim [list w $ff_side l $ff_side nx 1 ny 1 wmax 75 lmax 75 guard 0 doports 0]]
getcell $ff_cell child 0 0 parent ${ff_x}um 0um

# Take the top plate up to an FB pad on TopMetal1
set fb_low [expr {$ff_half - 0.8 + $top_gap}]
set fb_high [expr {$fb_low + $strap_width}]
rect metal6 [expr {$ff_x - 0.82}] [expr {$ff_half - 1.3}] [expr {$ff_x + 0.82}] [expr {$fb_low + 0.5}]
rect metal6 [expr {$ff_x - $ff_half}] $fb_low [expr {$ff_x + $ff_half}] $fb_high

# Take the bottom plate down to a VSENSE pad on Metal5
set sense_high [expr {-$ff_half - $bottom_gap}]
set sense_low [expr {$sense_high - $strap_width}]
rect metal5 [expr {$ff_x - 0.5}] [expr {$sense_high - 0.5}] [expr {$ff_x + 0.5}] [expr {-$ff_half + 0.5}]
rect metal5 [expr {$ff_x - $ff_half}] $sense_low [expr {$ff_x + $ff_half}] $sense_high

# Place Rz across, below the vz strap
set rz_end [expr {[dict get $rz_size l] / 2.0 + 0.24}]
set rz_y [expr {$vz_low - $rz_gap}]
set rz_cell [device rppd [dict merge $rz_size {bar 0 guard 0 nx 1}]]
getcell $rz_cell 90 child 0 0 parent 0um ${rz_y}um

# Take the vz end of Rz up to the strap on Metal5
set x [expr {-$rz_end}]
foreach type {via2 via3 via4} {
    via $type $x $rz_y
}
rect metal5 [expr {$x - 0.5}] [expr {$rz_y - 0.2}] [expr {$x + 0.5}] [expr {$vz_low + 0.5}]

# Bring the VOUT end of Rz out on a Metal4 pad
set x $rz_end
foreach type {via2 via3} {
    via $type $x $rz_y
}
set vout_right [expr {$x + 8.0}]
rect metal4 [expr {$x - 0.2}] [expr {$rz_y - 1.0}] $vout_right [expr {$rz_y + 1.0}]

# Draw the substrate ring round the capacitors and Rz
set ring_box [list [expr {-$half_width - $ring_margin}] [expr {$rz_y - 0.7 - $ring_margin}] \
                   [expr {$ff_x + $ff_half + $ring_margin}] [expr {$vg_high + $ring_margin}]]
ring psubdiff psubdiffcont {*}$ring_box

# Label the ports
set index 0
foreach net {VG VOUT GND VSENSE FB} layer {metal6 metal4 metal1 metal5 metal6} \
        x [list 0 [expr {$vout_right - 1.0}] 0 $ff_x $ff_x] \
        y [list [expr {($vg_low + $vg_high) / 2.0}] $rz_y [expr {[lindex $ring_box 1] + $ring_width / 2.0}] \
            [expr {($sense_low + $sense_high) / 2.0}] [expr {($fb_low + $fb_high) / 2.0}]] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select clear
gds write ldo_miller.gds
quit -noprompt
