# ldo_trim_mux layout

# Wiring: Metal2 in the devices, Metal3 for gate lines, tree nodes and the
# risers of the small devices, Metal4 for the tap and tree wires and the
# buses of the channel, Metal5 for the risers of the long stacks.
# Coordinates in um. The tree stands above the channel, the PMOS row between
# them, the NMOS row and the long stacks below.

# Tree
set pitch 4.0                   ;# level-1 switch pitch
set column 26.0                 ;# column pitch, one column a level
set x0 30.0                     ;# centre of the level-1 column
set switch {w 8 l 0.6 nf 2}     ;# 16/0.6 in two fingers

# Channel buses, from the PMOS row down, and the rows that face it
set buses {VIN -24.0 rail -25.2 pbias -26.4 first -27.6 bit -28.8 bitb -30.0 clip -31.2 TRIM -32.4 GND -33.6}
set bus_width 0.6
set pmos_edge -20.0
set nmos_edge -36.9
set ring_width 0.5
set ring_clearance {1.5 1.87}   ;# x and y, diffusion to the ring outside

# Long stacks, centre line and pitch
set stack_y -62.0
set pull_pitch 2.0
set reference_pitch 2.2

# Open the top cell
load ldo_trim_mux -silent
snap internal
units microns

# Paint with the shared procedures (rect, via, ring, cell_of)
source [file join [file dirname [info script]] paint.tcl]

# Every device is made without the generator's guard ring and port labels
set plain {guard 0 doports 0}

# Draw a Via2 onto a generator's own Metal2 pad, with a Metal3 pad only
# A full 0.4 um Metal2 pad would come too close to the drain and source
# strips of a short device.
proc padvia {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal a up to metal b
proc vias {x y a b} {
    for {set m $a} {$m < $b} {incr m} {via via$m $x $y}
}

# Vertical and horizontal wires
proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $w / 2.0}] [expr {$y1 - 0.2}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.2}]
}
proc hwire {layer y x1 x2 {w 0.4}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $w / 2.0}]
}

# Draw a tie bar of substrate diffusion under Metal1
proc tiebar {x1 y1 x2 y2} {
    rect hvpsubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect hvpsubdiffcont [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect hvpsubdiffcont [expr {$xc - 0.08}] [expr {$y1 + 0.2}] [expr {$xc + 0.08}] [expr {$y2 - 0.2}]
    }
}

# Record a terminal of a bus net at x, for the bus extent
proc tap_bus {net x y} {
    global buses
    set yb [dict get $buses [bus_of $net]]
    vwire metal3 $x $y $yb
    via via3 $x $yb
    lappend ::reach($net) $x
}
proc bus_of {net} {
    regsub {[0-9]+$} $net {} track
    return $track
}

# ---------------------------------------------------------------- tree
# Level L switch i sits at the midpoint of the two switches that feed it.
proc switch_y {level i} {
    set span [expr {1 << ($level - 1)}]
    return [expr {$::pitch * ($span * $i + ($span - 1) / 2.0)}]
}
proc column_x {level} {
    return [expr {$::x0 + ($level - 1) * $::column}]
}

# Place one switch, turned so that its fingers run along x
# The middle strip is the input, the outer strips the output. The two gate
# pads at each end are joined on Metal1, and those at the left end are led
# to the gate line. The
# gate pads carry no Metal2, which would break the Metal2 area rule.
proc place_switch {xc y gate_x} {
    set cell [cell_of sg13_hv_nmos [dict merge $::switch {viagate 0} $::plain]]
    getcell $cell 90 child 0 0 parent [s $xc]um [s $y]um
    foreach side {-1 1} {
        rect metal1 [expr {$xc + $side * 4.115}] [expr {$y - 0.73}] [expr {$xc + $side * 4.325}] [expr {$y + 0.73}]
    }
    hwire metal1 $y $gate_x [expr {$xc - 4.5}] 0.3
    vias $gate_x $y 1 3
    vias [expr {$xc - 2}] $y 2 4
    via via2 [expr {$xc + 2}] [expr {$y - 0.98}]
    via via2 [expr {$xc + 2}] [expr {$y + 0.98}]
}

set tree_top [expr {[switch_y 1 31] + 3.5}]
for {set level 1} {$level <= 5} {incr level} {
    set xc [column_x $level]
    set bit [expr {$level - 1}]
    set switches [expr {32 >> ($level - 1)}]
    set gate_x(bitb$bit) [expr {$xc - 10.0}]
    set gate_x(bit$bit) [expr {$xc - 11.2}]
    for {set i 0} {$i < $switches} {incr i} {
        set y [switch_y $level $i]
        set gate [expr {$i % 2 ? "bit$bit" : "bitb$bit"}]
        place_switch $xc $y $gate_x($gate)

        # Bring the input in on Metal4, from the tap pin or the last column
        if {$level == 1} {
            hwire metal4 $y [expr {$xc - 18}] [expr {$xc - 2}]
            set pin(tap$i) [list [expr {$xc - 18}] $y metal4]
        } else {
            hwire metal4 $y [expr {[column_x [expr {$level - 1}]] + 2}] [expr {$xc - 2}]
        }
    }

    # Join each pair's outputs
    for {set i 0} {$i < $switches} {incr i 2} {
        set low [switch_y $level $i]
        set high [switch_y $level [expr {$i + 1}]]
        vwire metal3 [expr {$xc + 2}] [expr {$low - 0.98}] [expr {$high + 0.98}]
        via via3 [expr {$xc + 2}] [expr {($low + $high) / 2.0}]
    }

    # Draw the gate lines down into the channel
    set top [switch_y $level [expr {$switches - 1}]]
    tap_bus bitb$bit $gate_x(bitb$bit) $top
    tap_bus bit$bit $gate_x(bit$bit) $top

    # Draw a tie bar right of the column
    tiebar [expr {$xc + 10.25}] -4.0 [expr {$xc + 10.75}] $tree_top
}

# Lead FB out to the right
set xc [column_x 5]
set y [expr {([switch_y 5 0] + [switch_y 5 1]) / 2.0}]
hwire metal4 $y [expr {$xc + 2}] [expr {$xc + 16}]
set pin(FB) [list [expr {$xc + 16}] $y metal4]

# Frame the tree with tie bars and join them to GND
set left [expr {$x0 - 14.75}]
set right [expr {[column_x 5] + 10.75}]
tiebar $left -4.0 [expr {$left + 0.5}] $tree_top
tiebar $left -4.0 $right -3.5
tiebar $left [expr {$tree_top - 0.5}] $right $tree_top
set x [expr {$left + 0.25}]
vias $x -3.75 1 5
vwire metal5 $x -3.75 [dict get $buses GND] 0.4
via via4 $x [dict get $buses GND]
lappend reach(GND) $x

# ---------------------------------------------------------------- rows
# Device sizes as in the schematic: type, w, l, drain, gate, source
# Each bit has its own group below its column, the rail and the pull-up
# sit right of the tree.
proc stage {k} {
    return [list \
        MP_A$k  sg13_hv_pmos 1 0.5 first$k pbias rail \
        MP_B$k  sg13_hv_pmos 2 0.5 bit$k first$k rail \
        MP_C$k  sg13_hv_pmos 2 0.5 bitb$k bit$k rail \
        MN_IN$k sg13_hv_nmos 1 0.6 TRIM$k rail clip$k \
        MN_A$k  sg13_hv_nmos 1 0.6 first$k clip$k GND \
        MN_B$k  sg13_hv_nmos 1 0.6 bit$k first$k GND \
        MN_C$k  sg13_hv_nmos 1 0.6 bitb$k bit$k GND]
}
set rail_x [expr {[column_x 5] + $column}]
set places {}
for {set k 0} {$k < 5} {incr k} {
    set xc [column_x [expr {$k + 1}]]
    foreach {name type w l drain gate source} [stage $k] offset {-7.6 -4.0 -0.4 2.4 5.8 9.2 12.6} {
        lappend places $name $type $w $l $drain $gate $source [expr {$xc + $offset}]
    }
}
lappend places \
    MP_BIAS sg13_hv_pmos 8   0.5 pbias pbias rail [expr {$rail_x - 8.0}] \
    MP_RAIL sg13_hv_pmos 1   0.5 rail rail VIN [expr {$rail_x + 8.0}] \
    MP_PU4  sg13_hv_pmos 0.5 0.5 TRIM4 rail VIN [expr {$rail_x + 11.6}]

# Place each device on its row, facing the channel, and lead each terminal
# to its bus. Both gate pads are lengthened outwards on Metal2 to meet the
# area rule. Drain and source leave on Metal2 stubs 1.09 um from the
# centre, so that the risers of a small device keep their spacing.
foreach {name type w l drain gate source x} $places {
    if {$type eq "sg13_hv_pmos"} {
        set edge $pmos_edge
        set direction -1
    } else {
        set edge $nmos_edge
        set direction 1
    }
    set y [expr {$edge - $direction * $w / 2.0}]
    set cell [cell_of $type [dict merge [list w $w l $l nf 1] $::plain]]
    getcell $cell child 0 0 parent [s $x]um [s $y]um
    set strip [expr {$l / 2.0 + 0.19}]
    hwire metal2 $y [expr {$x - $strip}] [expr {$x - 1.09}] 0.2
    hwire metal2 $y [expr {$x + $strip}] [expr {$x + 1.09}] 0.2
    via via2 [expr {$x - 1.09}] $y
    via via2 [expr {$x + 1.09}] $y
    tap_bus $drain [expr {$x - 1.09}] $y
    tap_bus $source [expr {$x + 1.09}] $y
    set pad [expr {$edge + $direction * 0.22}]
    padvia $x $pad
    foreach side {1 -1} {
        set near [expr {$y + $side * ($w / 2.0 + 0.075)}]
        set far [expr {$y + $side * ($w / 2.0 + 0.7)}]
        rect metal2 [expr {$x - 0.14}] [expr {min($near, $far)}] [expr {$x + 0.14}] [expr {max($near, $far)}]
    }
    tap_bus $gate $x $pad
    set box($name) [list [expr {$x - $l / 2.0 - 0.19 - 0.3}] [expr {min($y - $w / 2.0, $y + $w / 2.0)}] \
        [expr {$x + $l / 2.0 + 0.19 + 0.3}] [expr {max($y - $w / 2.0, $y + $w / 2.0)}]]
}

# Bound a group of devices and grow it by the ring clearance
proc around {names} {
    global box ring_clearance
    lassign $box([lindex $names 0]) x1 y1 x2 y2
    foreach name $names {
        lassign $box($name) a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    lassign $ring_clearance dx dy
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Draw the rail well, the VIN well and the NMOS ring, each tied to its bus
set rail_group {MP_BIAS}
set nmos_group {}
for {set k 0} {$k < 5} {incr k} {
    lappend rail_group MP_A$k MP_B$k MP_C$k
    lappend nmos_group MN_IN$k MN_A$k MN_B$k MN_C$k
}
# The rail well is tied at its right end only, because the gate lines of
# bit 0 pass close to its left end.
foreach group [list $rail_group {MP_RAIL MP_PU4}] net {rail VIN} ends {1 2} {
    lassign [around $group] x1 y1 x2 y2
    ring hvnsubdiff hvnsubdiffcont $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    foreach x [lrange [list [expr {$x2 - 0.25}] [expr {$x1 + 0.25}]] 0 [expr {$ends - 1}]] {
        vias $x [expr {$y1 + 0.25}] 1 3
        tap_bus $net $x [expr {$y1 + 0.25}]
    }
}
set nmos_ring [around $nmos_group]
lassign $nmos_ring x1 y1 x2 y2
ring hvpsubdiff hvpsubdiffcont $x1 $y1 $x2 $y2
foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
    vias $x [expr {$y2 - 0.25}] 1 3
    tap_bus GND $x [expr {$y2 - 0.25}]
}
set stack_top $y1

# ---------------------------------------------------------------- stacks
# Series stack of long NMOS turned upright, with a common gate
# Neighbours are joined at alternate ends on Metal3, so both free ends lie at
# the top: the first leads up to its bus on Metal5, the last joins the tie
# bar on its right, which is GND. A tie bar also stands after device split,
# to keep the middle of a wide stack within 20 um of a tie.
proc stack {x y top count w pitch {split 0}} {
    global stack_y buses
    set cell [cell_of sg13_hv_nmos [dict merge [list w $w l 40 nf 1] $::plain]]
    set strip [expr {$w / 2.0 + 0.075 + 0.145}]
    set xs {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend xs $x
        getcell $cell 90 child 0 0 parent [s $x]um [s $y]um
        foreach side {1 -1} {
            set end [expr {$y + $side * 20.09}]
            rect metal2 [expr {$x - 0.145}] [expr {min($end, $y + $side * 21.2)}] \
                [expr {$x + 0.145}] [expr {max($end, $y + $side * 21.2)}]
            set end [expr {$y + $side * 20.04}]
            rect metal1 [expr {$x - 0.105}] [expr {min($end, $y + $side * 21.2)}] \
                [expr {$x + 0.105}] [expr {max($end, $y + $side * 21.2)}]
            via via2 $x [expr {$y + $side * 21.0}]
        }
        via via2 [expr {$x - $strip}] $y
        set x [expr {$x + $pitch}]
        if {$i == $split} {
            tiebar [expr {$x - 0.25}] [expr {$y - 22.75}] [expr {$x + 0.25}] $::stack_top
            set x [expr {$x + $pitch}]
        }
    }

    # Join neighbours, odd pairs at the bottom and even pairs at the top
    for {set i 1} {$i < $count} {incr i} {
        set side [expr {$i % 2 ? -1 : 1}]
        hwire metal3 [expr {$y + $side * 21.0}] [lindex $xs [expr {$i - 1}]] [lindex $xs $i]
    }

    # Lead the first device to its bus and the last to the tie bar
    set first [lindex $xs 0]
    vias $first [expr {$y + 21.0}] 3 5
    vwire metal5 $first [expr {$y + 21.0}] [dict get $buses [bus_of $top]] 0.4
    via via4 $first [dict get $buses [bus_of $top]]
    lappend ::reach($top) $first
    set last [lindex $xs end]
    hwire metal3 [expr {$y + 21.0}] $last [expr {$last + $pitch}]
    vias [expr {$last + $pitch}] [expr {$y + 21.0}] 1 3

    # Join the gates on Metal3 and lead them to the rail on Metal5
    set riser [expr {$first - 1.4}]
    hwire metal3 $y $riser [expr {$last - $strip}]
    vias $riser $y 3 5
    vwire metal5 $riser $y [dict get $buses rail] 0.4
    via via4 $riser [dict get $buses rail]
    lappend ::reach(rail) $riser
    return [expr {$last + $pitch}]
}

# Pull-downs below bits 0 to 3 and the reference right of them
set bars [list [expr {$x0 - 12.0}]]
for {set k 0} {$k < 4} {incr k} {
    lappend bars [stack [expr {[column_x [expr {$k + 1}]] - 10.0}] $stack_y TRIM$k 12 0.3 $pull_pitch]
}
set reference_x [expr {[lindex $bars end] + $reference_pitch}]
lappend bars [stack $reference_x $stack_y pbias 18 0.6 $reference_pitch 9]

# Frame the stacks with tie bars, the top one along the NMOS ring
set bottom [expr {$stack_y - 22.75}]
foreach x $bars {
    tiebar [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $stack_top
}
tiebar [expr {[lindex $bars 0] - 0.25}] $bottom [expr {[lindex $bars end] + 0.25}] [expr {$bottom + 0.5}]
tiebar [expr {[lindex $bars 0] - 0.25}] $stack_top [expr {[lindex $bars end] + 0.25}] [expr {$stack_top + 0.5}]

# ---------------------------------------------------------------- buses
# Each net's bus runs between its outermost risers. The bits share tracks,
# because their groups do not overlap in x.
foreach net [lsort [array names reach]] {
    set xs [lsort -real $reach($net)]
    set y [dict get $buses [bus_of $net]]
    rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $bus_width / 2.0}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$y + $bus_width / 2.0}]
    set pin($net) [list [expr {[lindex $xs 0] - 0.1}] $y metal4]
}

# Label the ports in subcircuit order
set ports {VIN GND}
for {set k 31} {$k >= 0} {incr k -1} {lappend ports tap$k}
for {set k 4} {$k >= 0} {incr k -1} {lappend ports TRIM$k}
lappend ports FB
set index 0
foreach net $ports {
    lassign $pin($net) x y layer
    box values [s $x]um [s $y]um [s $x]um [s $y]um
    label $net c $layer
    port make [incr index]
}

# Write the GDS
select clear
set out [expr {[info exists env(GDS)] ? $env(GDS) : "ldo_trim_mux.gds"}]
gds write $out
quit -noprompt
