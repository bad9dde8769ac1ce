# ldo_cout layout

# Units in um, as in the schematic
set side 64.5
set columns 4
set rows 4

# Straps and ring in um
# The TopMetal1 strap keeps 2 um from the top plates (TM1.b asks 1.64 um), and
# the Metal5 strap 1.2 um from the bottom plates, above the 0.6 um that a line
# wider than 10 um needs beside it.
set strap_width 4.0
set top_gap 2.0
set bottom_gap 1.2
set ring_width 0.5
set ring_margin 2.0

# Open the top cell
load ldo_cout -silent
snap internal
units microns

# Paint with the shared procedures
source [file join [file dirname [info script]] paint.tcl]

# Make the array with the kit's generator, centred on the origin
# Magic's generator clamps a side to 30 um, below the unit, so its limits are
# raised. guard stays 0, because a guard ring makes the unit a cap_rfcmim.
box 0 0 0 0
magic::gencell sg13g2::cap_cmim array {*}[dict merge [sg13g2::cap_cmim_defaults] \
    [list w $side l $side nx $columns ny $rows wmax 75 lmax 75 guard 0 doports 0]]
set cell [instance list celldef array]
select cell array
delete
getcell $cell child 0 0 parent 0um 0um

# Find the array's outline and the centre of each column
# Each column's plates are joined by the generator, the top plates by a
# TopMetal1 tab and the bottom plates by a Metal5 tab at the column centre.
set pitch [expr {$side + 1.8}]
set half_width [expr {($columns * ($side + 1.2) + ($columns - 1) * 0.6) / 2.0}]
set half_height [expr {($rows * ($side + 1.2) + ($rows - 1) * 0.6) / 2.0 + 0.3}]
set centres {}
for {set column 0} {$column < $columns} {incr column} {
    lappend centres [expr {($column - ($columns - 1) / 2.0) * $pitch}]
}

# Join the top plates to VOUT on a TopMetal1 strap above the array
set plate_top [expr {$half_height - 1.1}]
set vout_low [expr {$plate_top + $top_gap}]
set vout_high [expr {$vout_low + $strap_width}]
foreach x $centres {
    rect metal6 [expr {$x - 0.82}] [expr {$half_height - 0.5}] [expr {$x + 0.82}] [expr {$vout_low + 0.5}]
}
rect metal6 -$half_width $vout_low $half_width $vout_high

# Join the bottom plates to GND on a Metal5 strap below the array
set plate_bottom [expr {-$half_height + 0.3}]
set gnd_high [expr {$plate_bottom - $bottom_gap}]
set gnd_low [expr {$gnd_high - $strap_width}]
foreach x $centres {
    rect metal5 [expr {$x - 0.5}] [expr {$gnd_high - 0.5}] [expr {$x + 0.5}] [expr {-$half_height + 0.5}]
}
rect metal5 -$half_width $gnd_low $half_width $gnd_high

# Draw the substrate ring, its lower side under the GND strap
set ring_box [list [expr {-$half_width - $ring_margin}] [expr {$gnd_low + 1.0}] \
                   [expr {$half_width + $ring_margin}] [expr {$vout_high + $ring_margin}]]
ring psubdiff psubdiffcont {*}$ring_box

# Tie the ring up to the GND strap
set y [expr {[lindex $ring_box 1] + $ring_width / 2.0}]
foreach x [concat [list [expr {-$half_width + 1.0}] [expr {$half_width - 1.0}]] $centres] {
    foreach type {via1 via2 via3 via4} {
        via $type $x $y
    }
}

# Label the ports on their straps
set index 0
foreach net {VOUT GND} layer {metal6 metal5} y [list [expr {($vout_low + $vout_high) / 2.0}] \
                                                    [expr {($gnd_low + $gnd_high) / 2.0}]] {
    box 0um ${y}um 0um ${y}um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select clear
gds write ldo_cout.gds
quit -noprompt
