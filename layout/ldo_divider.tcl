# ldo_divider layout

# Unit resistor, as in the schematic
# The kit gives rppd a matching coefficient of 15 nm (SG13G2 Process
# Specification, section 2.8, MATRPPD), so a pair of 2 um by 1.58 um units
# differs by 0.015 / sqrt(2 * 1.58) = 0.84 % (1 sigma), one unit by 0.60 %,
# and a tap step of four in parallel by 0.30 %. 3 sigma of the ratio error
# between adjacent taps is then 0.9 % of a step, against the quarter step
# allowed.
set unit {w 2 l 1.58 bar 0 guard 0 nx 1}
set stack_units 58
set step_units 4
set steps 32

# Placement in um
# Units sit on a 3 um pitch, which keeps SalBlock 0.6 um and the head metal
# 1 um apart. Each channel between rows holds up to eight tap tracks.
set pitch 3.0
set row_pitch 8.0
set stack_per_row 29   ;# each stack in two rows
set steps_per_row 8    ;# tap steps in four rows
set head 1.03          ;# head contact row from the unit centre
set body 1.4           ;# pSD edge from the unit centre
set track_pitch 0.6
set track_width 0.3
set link_width 1.5
set strip_extra 0.6
set ring_width 0.5
set ring_clearance 3.0

# Open the top cell
load ldo_divider -silent
snap internal
units microns

# Paint with the shared procedures
source [file join [file dirname [info script]] paint.tcl]

# Draw a vertical metal2 wire
proc vwire {x y1 y2 {width 0.3}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set h [expr {$width / 2.0}]
    rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Make the unit cell once
box 0 0 0 0
magic::gencell sg13g2::rppd unit_tmp {*}[dict merge [sg13g2::rppd_defaults] $unit]
set unit_cell [instance list celldef unit_tmp]
select cell unit_tmp
delete

# Build the rows, top to bottom
# A row lists its units from left to right as top and bottom nets, dummies
# included. Each dummy takes the net of the end that links to the next row,
# so it is shorted and sits on a net that is already there.
proc stack_row {first direction prefix start_net end_net} {
    global stack_units stack_per_row
    set units {}
    for {set i 0} {$i < $stack_per_row} {incr i} {
        set n [expr {$first + $i}]
        set above [expr {$n == 1 ? $start_net : "$prefix[expr {$n - 1}]"}]
        set below [expr {$n == $stack_units ? $end_net : "$prefix$n"}]
        # Every second unit of the serpentine runs bottom to top
        lappend units [expr {$i % 2 == 0 ? [list $above $below] : [list $below $above]}]
    }
    if {$direction < 0} {
        set units [lreverse $units]
    }
    return $units
}

proc tap_row {first direction} {
    global step_units steps steps_per_row
    set units {}
    for {set k $first} {$k < $first + $steps_per_row} {incr k} {
        set upper tap$k
        set lower [expr {$k == $steps - 1 ? "lower0" : "tap[expr {$k + 1}]"}]
        set pair [expr {$k % 2 == 0 ? [list $upper $lower] : [list $lower $upper]}]
        for {set p 0} {$p < $step_units} {incr p} {
            lappend units $pair
        }
    }
    if {$direction < 0} {
        set units [lreverse $units]
    }
    return $units
}

# Add a dummy at each end, on the net that one of its neighbours' heads carries
proc with_dummies {units left right} {
    return [list [list $left $left] {*}$units [list $right $right]]
}

set rows [list \
    [with_dummies [stack_row 1 1 upper VSENSE tap0] VSENSE upper29] \
    [with_dummies [stack_row 30 -1 upper VSENSE tap0] tap0 upper29] \
    [with_dummies [tap_row 0 1] tap0 tap8] \
    [with_dummies [tap_row 8 -1] tap16 tap8] \
    [with_dummies [tap_row 16 1] tap16 tap24] \
    [with_dummies [tap_row 24 -1] lower0 tap24] \
    [with_dummies [stack_row 1 1 lower lower0 GND] lower0 lower29] \
    [with_dummies [stack_row 30 -1 lower lower0 GND] GND lower29]]

# Place the units, centred on x = 0, and join equal heads along each row
# The step current runs along the strips of the tap rows, so their metal2 is
# 0.6 um taller, away from the units. That halves the drop along a strip to
# about 1.5 % of a step, which the extraction does not show either.
set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    set units [lindex $rows $r]
    set y [expr {($row_count - 1) / 2.0 * $row_pitch - $r * $row_pitch}]
    set row_y($r) $y
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
        set unit_x($r,$i) $x
        getcell $unit_cell child 0 0 parent ${x}um ${y}um
    }
    foreach side {0 1} sign {1 -1} {
        set hy [expr {$y + $sign * $head}]
        for {set i 0} {$i < $n - 1} {incr i} {
            if {[lindex $units $i $side] eq [lindex $units [expr {$i + 1}] $side]} {
                rect metal1 $unit_x($r,$i) [expr {$hy - 0.145}] $unit_x($r,[expr {$i + 1}]) [expr {$hy + 0.145}]
                set outer [expr {$hy + $sign * (0.185 + ($r >= 2 && $r <= 5 ? $strip_extra : 0))}]
                rect metal2 $unit_x($r,$i) [expr {min($hy - $sign * 0.185, $outer)}] \
                    $unit_x($r,[expr {$i + 1}]) [expr {max($hy - $sign * 0.185, $outer)}]
            }
        }
    }
}

# Join each dummy's heads and carry its net to the next row
# The bars run over the dummies on metal2. Rows of unequal length meet
# through a jog in the channel. The links between rows are 1.5 um wide,
# because a link between tap rows lies in series with one step, and a narrow
# bar would add 2 Ohm (3 % of the step) that the extraction, capacitance only,
# never shows. At 1.5 um it adds 0.5 Ohm.
proc bar {r i} {
    global row_y unit_x head
    vwire $unit_x($r,$i) [expr {$row_y($r) + $head}] [expr {$row_y($r) - $head}] 0.36
}
foreach {r} {0 1 2 3 4 5 6 7} {
    set last [expr {[llength [lindex $rows $r]] - 1}]
    bar $r 0
    bar $r $last
}
foreach {upper lower end} {0 1 right 2 3 right 3 4 left 4 5 right 6 7 right} {
    set i [expr {$end eq "left" ? 0 : [llength [lindex $rows $upper]] - 1}]
    vwire $unit_x($upper,$i) $row_y($upper) $row_y($lower) $link_width
}
foreach {upper lower} {1 2 5 6} {
    set yj [expr {$upper == 1 ? $row_y($upper) - $body - 0.5 : $row_y($lower) + $body + 0.5}]
    set xa $unit_x($upper,0)
    set xb $unit_x($lower,0)
    vwire $xa $row_y($upper) $yj 0.36
    vwire $xb $row_y($lower) $yj 0.36
    rect metal2 [expr {min($xa, $xb) - 0.18}] [expr {$yj - 0.18}] [expr {max($xa, $xb) + 0.18}] [expr {$yj + 0.18}]
}

# Find the tap strips, skipping the dummies and the heads that a bar already joins
# Each strip gets a stub to a metal3 track in the channel on its side. Tracks
# from the row above take the upper half of the channel, those from the row
# below the lower half.
set width_all [expr {[llength [lindex $rows 2]] * $pitch}]
set left_edge [expr {-$width_all / 2.0 - $ring_clearance - $ring_width - 2.0}]
set slots {}
for {set r 0} {$r < $row_count} {incr r} {
    set units [lindex $rows $r]
    set n [llength $units]
    foreach side {0 1} sign {1 -1} {
        for {set i 1} {$i < $n - 1} {incr i} {
            set net [lindex $units $i $side]
            if {![string match tap* $net] || [info exists strip($net)]} {
                continue
            }
            # Take the stub from the second unit of the strip
            set strip($net) 1
            set j [expr {$i + 1 < $n - 1 && [lindex $units [expr {$i + 1}] $side] eq $net ? $i + 1 : $i}]
            set channel [expr {$side == 0 ? $r - 1 : $r}]
            set half [expr {$side == 0 ? "lower" : "upper"}]
            dict lappend slots $channel,$half [list $net $unit_x($r,$j) [expr {$row_y($r) + $sign * $head}]]
        }
    }
}

# Route every tap to the left edge
# The tap0 track joins the jog of the upper stack, so it needs no stub.
foreach key [dict keys $slots] {
    lassign [split $key ,] channel half
    set top [expr {$row_y($channel) - $body - 0.5}]
    set index [expr {$half eq "upper" ? 0 : 4}]
    foreach entry [dict get $slots $key] {
        lassign $entry net x yh
        if {$net eq "tap0"} {
            set yt $top
            set x $unit_x(2,0)
        } else {
            set yt [expr {$top - $index * $track_pitch}]
            vwire $x $yh $yt
            incr index
        }
        via via2 $x $yt
        rect metal3 $left_edge [expr {$yt - $track_width / 2}] $x [expr {$yt + $track_width / 2}]
        set port_y($net) $yt
    }
}

# Bring VSENSE and GND out above and below the array
set y_sense [expr {$row_y(0) + $body + 0.8}]
set y_ground [expr {$row_y(7) - $body - 0.8}]
vwire $unit_x(0,0) [expr {$row_y(0) + $head}] $y_sense 0.36
vwire $unit_x(7,0) [expr {$row_y(7) - $head}] $y_ground 0.36
foreach net {VSENSE GND} x [list $unit_x(0,0) $unit_x(7,0)] y [list $y_sense $y_ground] {
    via via2 $x $y
    rect metal3 $left_edge [expr {$y - $track_width / 2}] $x [expr {$y + $track_width / 2}]
    set port_y($net) $y
}

# Draw the substrate ring round the array and tie it to GND on its left side
set x2 [expr {$width_all / 2.0 + $ring_clearance}]
set x1 [expr {-$x2}]
set y2 [expr {$row_y(0) + $body + $ring_clearance}]
set y1 [expr {$row_y(7) - $body - $ring_clearance}]
set ring_box [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]]
lassign $ring_box rx1 ry1 rx2 ry2
set inset [expr {$ring_width + 0.2}]
foreach {a b c d} [list $rx1 $ry1 $rx2 $y1  $rx1 $y2 $rx2 $ry2  $rx1 $ry1 $x1 $ry2  $x2 $ry1 $rx2 $ry2] {
    rect psubdiff $a $b $c $d
    rect metal1 $a $b $c $d
}
set h [expr {$ring_width / 2.0}]
rect psubdiffcont [expr {$rx1 + $inset}] [expr {$ry1 + $h - 0.08}] [expr {$rx2 - $inset}] [expr {$ry1 + $h + 0.08}]
rect psubdiffcont [expr {$rx1 + $inset}] [expr {$ry2 - $h - 0.08}] [expr {$rx2 - $inset}] [expr {$ry2 - $h + 0.08}]
rect psubdiffcont [expr {$rx1 + $h - 0.08}] [expr {$ry1 + $inset}] [expr {$rx1 + $h + 0.08}] [expr {$ry2 - $inset}]
rect psubdiffcont [expr {$rx2 - $h - 0.08}] [expr {$ry1 + $inset}] [expr {$rx2 - $h + 0.08}] [expr {$ry2 - $inset}]
via via1 [expr {$rx1 + $h}] $y_ground
via via2 [expr {$rx1 + $h}] $y_ground

# Label the ports on metal3 at the left edge
set ports {VSENSE GND}
for {set k 31} {$k >= 0} {incr k -1} {
    lappend ports tap$k
}
set index 0
foreach net $ports {
    box ${left_edge}um $port_y($net)um ${left_edge}um $port_y($net)um
    label $net c metal3
    port make [incr index]
}

# Write the GDS
select clear
gds write ldo_divider.gds
quit -noprompt
