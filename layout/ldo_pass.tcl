# ldo_pass layout

# Device, as in xschem/ldo_pass.sch: 120 fingers of 10 um at L 0.5 um,
# drawn as 4 rows of 30
set width 10.0
set length 0.5
set rows 4
set fingers 30
set pitch [expr {$length + 0.38}]     ;# finger pitch of the kit's generator

# Placement in um, the origin at the centre of the lowest row
set row_pitch 12.0                    ;# 10 um of diffusion, 2 um for the gate bars
set half_row [expr {($fingers * $pitch + 0.3) / 2.0}]
set gate_bus_offset 1.2               ;# gate bus centre, outside the diffusion
set ring_clearance {2.5 2.0}          ;# x and y, diffusion to the inside of the ntap ring
set ring_width 1.0                     ;# ntap 1 um wide (NBL.a), ptap alike
set well_margin 0.62
set ptap_gap 1.0                      ;# NWell to the ptap ring
set bus_width 6.0                     ;# VIN and VOUT buses beside the array

# Open the top cell
drc off
cellname rename (UNNAMED) ldo_pass
snap internal
units microns

# Paint with the shared procedures (rect, ring)
source [file join [file dirname [info script]] paint.tcl]

# Draw a via stack from metal1 to metal3 centred on a point
proc via13 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place one row of fingers centred on (0, y)
proc place_row {name y} {
    global width length fingers
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos $name {*}[dict merge [sg13g2::sg13_hv_pmos_defaults] \
        [list w $width l $length nf $fingers guard 0 doports 0 viagate 0 topc 1 botc 1]]
    select cell $name
    set b [box values]
    move to [s [expr {-([lindex $b 2] - [lindex $b 0]) / 2.0}]]um \
        [s [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]um
    select clear
}

# Place the rows
for {set r 0} {$r < $rows} {incr r} {
    place_row row$r [expr {$r * $row_pitch}]
}
set bottom [expr {-$width / 2.0}]
set top [expr {($rows - 1) * $row_pitch + $width / 2.0}]

# Outline of the rings and buses
lassign $ring_clearance cx cy
set nx1 [expr {-$half_row - $cx - $ring_width}]
set ny1 [expr {$bottom - $cy - $ring_width}]
set nx2 [expr {$half_row + $cx + $ring_width}]
set ny2 [expr {$top + $cy + $ring_width}]
set px1 [expr {$nx1 - $well_margin - $ptap_gap - $ring_width}]
set py1 [expr {$ny1 - $well_margin - $ptap_gap - $ring_width}]
set px2 [expr {$nx2 + $well_margin + $ptap_gap + $ring_width}]
set py2 [expr {$ny2 + $well_margin + $ptap_gap + $ring_width}]
set vin_x1 [expr {$nx1 + $ring_width - $bus_width}]
set vout_x2 [expr {$nx2 - $ring_width + $bus_width}]

# Gate bars over each row's gate contacts, top and bottom, joined to a
# Metal2 gate bus at each end of the rows
set gate_x [expr {$half_row + $gate_bus_offset}]
for {set r 0} {$r < $rows} {incr r} {
    set yc [expr {$r * $row_pitch}]
    foreach sign {-1 1} {
        set y1 [expr {$yc + $sign * ($width / 2.0 + 0.14)}]
        set y2 [expr {$yc + $sign * ($width / 2.0 + 0.54)}]
        set ym [expr {($y1 + $y2) / 2.0}]
        rect metal1 [expr {-$gate_x - 0.3}] [expr {min($y1, $y2)}] [expr {$gate_x + 0.3}] [expr {max($y1, $y2)}]
        foreach x [list [expr {-$gate_x}] $gate_x] {
            rect via1 [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
        }
    }
}
foreach x [list [expr {-$gate_x}] $gate_x] {
    rect metal2 [expr {$x - 0.3}] [expr {$bottom - 0.8}] [expr {$x + 0.3}] [expr {$top + 0.8}]
}

# Source and drain straps
# Every finger's Metal2 strip takes Via2 up to a Metal3 strap across its row,
# doubled on Metal4, the source strap over the upper half of the row and the
# drain strap over the lower half. The source straps run left into the VIN
# bus and the drain straps right into the VOUT bus, each bus Metal3 to
# TopMetal1 with the port label at its middle.
#
# Sheet resistance at 25 C, SG13G2 Process Specification, section 2.13:
# Metal3, Metal4, Metal5 88 mOhm, TopMetal1 18 mOhm, 35% more at 125 C.
# The kit gives current densities for 11 years at 105 C only (section 2.15),
# so they are halved for 125 C, which covers Black's law with a current
# exponent of 2 and an activation energy up to 0.9 eV: Metal1 0.18 mA for a
# line up to 0.36 um wide, Metal2 0.3 mA up to 0.3 um, Metal3 to Metal5
# 1 mA/um, TopMetal1 7.5 mA/um, Via2 0.2 mA a cut.
#
# Density at 10 mA, 83 uA a finger:
#   finger strips, Metal1 0.3 um and Metal2 0.2 um, at most 2 fingers or 0.17 mA
#   Via2, 11 cuts a strip, 15 uA a cut
#   row strap 4.57 um on Metal3 and Metal4, 2.5 mA, 0.27 mA/um on each
#   bus 6 um, 62% of the current in TopMetal1: with all 10 mA at one end
#   1.03 mA/um in TopMetal1 and 0.21 mA/um in each of Metal3 to Metal5
#
# Resistance at 25 C from the label to a finger's strip, along the bus
# (11.2 mOhm a square for the four metals, 1.86 mOhm/um) and the row strap
# (44 mOhm a square for two metals, 9.63 mOhm/um, 2.65 um from the bus to the
# first strip and 29.05 um to the last):
#   source: worst finger 318 mOhm (top row, far end), average 175 mOhm
#   drain: worst finger 310 mOhm (bottom row, far end), average 175 mOhm
# With the 10 mA spread over the fingers each strap drops 0.36 mV on average
# and 0.52 mV at the worst finger, about 36 mOhm in series on each side, so
# the straps add 0.72 mV to the dropout at 25 C and 0.97 mV at 125 C.
set inner [expr {min(0.4, 0.13 * $width)}]     ;# strap gap from the row centre
set outer [expr {$width / 2.0 - 0.03}]          ;# the ends of the finger strips
for {set r 0} {$r < $rows} {incr r} {
    set yc [expr {$r * $row_pitch}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {-$fingers * $pitch / 2.0 + $j * $pitch}]
        set sign [expr {$j % 2 == 0 ? 1 : -1}]
        rect via2 [expr {$x - 0.1}] [expr {$yc + $sign * ($inner + 0.05)}] \
            [expr {$x + 0.1}] [expr {$yc + $sign * ($outer - 0.05)}]
    }
    foreach sign {1 -1} x1 [list $vin_x1 [expr {-$half_row - 0.2}]] x2 [list [expr {$half_row + 0.2}] $vout_x2] {
        set y1 [expr {$yc + $sign * $inner}]
        set y2 [expr {$yc + $sign * $outer}]
        foreach layer {metal3 metal4} {
            rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
        }
        rect via3 [expr {-$half_row}] [expr {min($y1, $y2) + 0.05}] $half_row [expr {max($y1, $y2) - 0.05}]
    }
}

# Buses, stacked from Metal3 to TopMetal1
# TopMetal1 encloses TopVia1 by 0.42 um (TV1.d), so the via is drawn inside it.
foreach {x1 x2} [list $vin_x1 [expr {$vin_x1 + $bus_width}] [expr {$vout_x2 - $bus_width}] $vout_x2] {
    foreach layer {metal3 metal4 metal5 metal6} {
        rect $layer $x1 $py1 $x2 $py2
    }
    rect via3 [expr {$x1 + 0.1}] [expr {$py1 + 0.1}] [expr {$x2 - 0.1}] [expr {$py2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$py1 + 0.1}] [expr {$x2 - 0.1}] [expr {$py2 - 0.1}]
    rect via5 [expr {$x1 + 0.5}] [expr {$py1 + 0.5}] [expr {$x2 - 0.5}] [expr {$py2 - 0.5}]
}

# Draw the well and its ntap ring, tied up to the VIN bus
ring hvnsubdiff hvnsubdiffcont $nx1 $ny1 $nx2 $ny2
rect nwell [expr {$nx1 - $well_margin}] [expr {$ny1 - $well_margin}] \
    [expr {$nx2 + $well_margin}] [expr {$ny2 + $well_margin}]
set x [expr {$nx1 + $ring_width / 2.0}]
for {set y [expr {$ny1 + 2.0}]} {$y < $ny2 - 1.5} {set y [expr {$y + 4.0}]} {
    via13 $x $y
}

# Draw the substrate ring outside the well
ring hvpsubdiff hvpsubdiffcont $px1 $py1 $px2 $py2

# Label the ports, VIN and VOUT at the middle of their buses
set middle [expr {($bottom + $top) / 2.0}]
foreach {net x layer} [list VIN [expr {$vin_x1 + $bus_width / 2.0}] metal6 \
                            VOUT [expr {$vout_x2 - $bus_width / 2.0}] metal6 \
                            VG [expr {-$gate_x}] metal2] {
    box values [s [expr {$x - 0.2}]]um [s [expr {$middle - 0.2}]]um [s [expr {$x + 0.2}]]um [s [expr {$middle + 0.2}]]um
    label $net c $layer
    select area label
    port make
    select clear
}

# Write the GDS
select top cell
set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/ldo_pass.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "ldo_pass: wrote $out"
quit -noprompt
