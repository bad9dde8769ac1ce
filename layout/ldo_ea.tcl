# ldo_ea layout

# Wiring: Metal1 and Metal2 in the devices and gate strips, Metal3 buses
# across each row, Metal4 trunks in the left channel and jogs to the
# capacitors, Metal5 and TopMetal1 at the capacitors only. Coordinates in um.

# Device sizes, as in xschem/ldo_ea.sch
# total W (um), L (um), fingers, and the fingers of one drawn unit
array set size {
    MT   {600 3   24 24}
    MTC  {300 0.5 10 10}
    MFB  {0.5 4   1  1}
    M1   {120 1   8  2}
    M2   {120 1   8  2}
    MS1  {60  5   6  3}
    MS2  {60  5   6  3}
    MC1  {20  1   2  1}
    MC2  {20  1   2  1}
    ML1  {150 1.5 6  3}
    ML2  {150 1.5 6  3}
    MLC1 {80  0.5 4  2}
    MLC2 {80  0.5 4  2}
}
# MIM capacitors: side of the square (um)
array set side {CT 18 CF1 10 CF2 10 CL1 12 CL2 12}

# Channel trunks (Metal4), left to right, and their pitch
set trunks {VIN GND ts tail INP INN vbp vcp vbn vcn f1 f2 d1 OUT l1 l2}
set pitch 2.0
set trunkw 1.0
set xleft 0.5                   ;# left end of every bus
set xrows 40.0                  ;# left edge of the device groups' rings
set gap 0.8                     ;# diffusion gap between units
set clear 2.0                   ;# from the devices to a guard ring's centre line
set busw 0.6                    ;# Metal3 bus width

# ---------------------------------------------------------------- basics
proc s {v} {return [format %.3f [expr {round($v * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box values [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}
# a square of side d around (x, y)
proc sq {layer x y d} {rect $layer [expr {$x - $d/2.0}] [expr {$y - $d/2.0}] [expr {$x + $d/2.0}] [expr {$y + $d/2.0}]}

# Via stack at (x, y) from metal a to metal b (1 to 5)
proc stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {sq metal$m $x $y 0.5}
    for {set m $a} {$m < $b} {incr m} {sq via$m $x $y 0.26}
}

# Trunk x of a net, and the y span that its vias reach
proc trunkx {net} {
    set i [lsearch -exact $::trunks $net]
    if {$i < 0} {error "no trunk for $net"}
    return [expr {$::xleft + 1.0 + $i * $::pitch}]
}
# Metal3 wire from the channel to x at height y, joined to the net's trunk
proc lead {net y x {w 0.6}} {
    rect metal3 $::xleft [expr {$y - $w/2.0}] $x [expr {$y + $w/2.0}]
    set xt [trunkx $net]
    rect via3 [expr {$xt - 0.25}] [expr {$y - $w/2.0 + 0.05}] [expr {$xt + 0.25}] [expr {$y + $w/2.0 - 0.05}]
    lappend ::trunky($net) $y
}

# Place a kit device with its origin (the centre of its diffusion) at (x, y)
proc device {gen name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    move to [s [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}]]um \
        [s [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]um
    select clear
}

# ---------------------------------------------------------------- rows
# One row of units on a common centre line yc, from diffusion edge x0.
# A unit is {name nf gate drain source side}: side is top or bottom, where its
# gate contacts lie; name "dummy" ties gate, source and drain to the rail by a
# Metal1 plate that the guard ring joins. Contacts alternate drain, source
# from the left. Returns the right diffusion edge; fills ::stripes(net) with
# the contact x of the row, ::dummies with the dummies' plates.
proc row {gen tag yc x0 w l units} {
    set p [expr {$l + 0.38}]
    set x $x0
    set i 0
    array unset ::stripes
    array set strip {}
    foreach u $units {
        lassign $u name nf g d s side
        set hw [expr {$nf * $p / 2.0 + 0.15}]
        set xc [expr {$x + $hw}]
        if {$name eq "dummy"} {
            device $gen ${tag}_d$i $xc $yc w $w l $l nf $nf guard 0 doports 0 viagate 0 \
                topc 1 botc 1 viasrc 0 viadrn 0
            rect metal1 [expr {$xc - $hw}] [expr {$yc - $w/2.0 - 0.30}] [expr {$xc + $hw}] [expr {$yc + $w/2.0 + 0.30}]
            lappend ::dummies [list [expr {$xc - $hw}] [expr {$xc + $hw}] $yc [expr {$i == 0}]]
        } else {
            # The generator centres a cell on its bounding box. An NMOS has no
            # well around it, so it keeps both gate contacts to stay centred on
            # its diffusion; a PMOS's well is wider than either contact.
            set top [expr {$side eq "top" || [string match *nmos $gen]}]
            set bottom [expr {$side eq "bottom" || [string match *nmos $gen]}]
            device $gen ${tag}_$i $xc $yc w $w l $l nf $nf guard 0 doports 0 viagate 0 \
                topc $top botc $bottom
            incr ::drawn($name) $nf
            for {set j 0} {$j <= $nf} {incr j} {
                set net [expr {$j % 2 ? $s : $d}]
                lappend ::stripes($net) [expr {$xc - $nf * $p / 2.0 + $j * $p}]
            }
            for {set k 0} {$k < $nf} {incr k} {
                lappend strip($g,$side) [expr {$xc - ($nf - 1) * $p / 2.0 + $k * $p}]
            }
        }
        set x [expr {$xc + $hw + $::gap}]
        incr i
    }
    # Gate strips on Metal1 over the gate contacts, a stub and a via stack
    # to a Metal3 lead into the channel
    set hp [expr {($l - 0.04) / 2.0}]
    foreach key [array names strip] {
        lassign [split $key ,] g side
        set xs [lsort -real $strip($key)]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y1 [expr {$yc + $sign * ($w/2.0 + 0.14)}]
        set y2 [expr {$yc + $sign * ($w/2.0 + 0.54)}]
        rect metal1 [expr {[lindex $xs 0] - $hp}] [expr {min($y1, $y2)}] [expr {[lindex $xs end] + $hp}] [expr {max($y1, $y2)}]
        set xv [lindex $xs 0]
        set yv [expr {$yc + $sign * ($w/2.0 + 1.3)}]
        rect metal1 [expr {$xv - 0.2}] [expr {min($y2, $yv)}] [expr {$xv + 0.2}] [expr {max($y2, $yv)}]
        stack $xv $yv 1 3
        lead $g $yv $xv 0.5
    }
    return [expr {$x - $::gap}]
}

# Metal3 bus of a net across the row at height y, with a via onto each of its
# contacts; it runs from the channel to xr (at least its last contact)
proc bus {net y {xr 0}} {
    set xs [lsort -real $::stripes($net)]
    set xr [expr {max($xr, [lindex $xs end] + 0.3)}]
    lead $net $y $xr $::busw
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - $::busw/2.0}] [expr {$x + 0.1}] [expr {$y + $::busw/2.0}]
    }
    lappend ::busend($net) [list $y $xr]
}

# Guard ring around x1..x2, y1..y2 (its centre line), well tie or substrate tie
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set extra {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell}
    } else {
        set extra {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    }
    set params [dict merge $sg13g2::ruleset $extra {guard_sub_surround 0 full_metal 1 diff_width 0.4}]
    box values [s [expr {($x1 + $x2) / 2.0}]]um [s [expr {($y1 + $y2) / 2.0}]]um \
        [s [expr {($x1 + $x2) / 2.0}]]um [s [expr {($y1 + $y2) / 2.0}]]um
    sg13g2::guard_ring [s [expr {$x2 - $x1}]] [s [expr {$y2 - $y1}]] $params
    # each dummy's plate joins the ring's side at its end of the row
    foreach dm $::dummies {
        lassign $dm l r y left
        if {$left} {
            rect metal1 $x1 [expr {$y - 0.3}] $l [expr {$y + 0.3}]
        } else {
            rect metal1 $r [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        }
    }
    set ::dummies {}
}

# Tap bar across a ring at height y, from its left to its right side, which
# keeps every point of a tall group within 20 um of a tie (LU.a, LU.b)
proc tapbar {kind x1 x2 y} {
    if {$kind eq "n"} {lassign {hvnsd hvnsc} diff cont} else {lassign {hvpsd hvpsc} diff cont}
    box values [s [expr {($x1 + $x2) / 2.0}]]um [s $y]um [s [expr {($x1 + $x2) / 2.0}]]um [s $y]um
    sg13g2::draw_contact [s [expr {$x2 - $x1}]] 0 0.12 0.05 0.16 $diff $cont m1 horz
}

# Join a rail's bus to the ring where the bus crosses the ring's left side
proc tie {x y} {stack $x $y 1 3}

# MIM capacitor of side a at centre (x, y): top plate to node, bottom plate to
# rail. Both leave to the left and land on Metal4 jogs at xn and xr, which
# reach the node's and the rail's buses at heights yn and yr; those buses are
# extended to the jogs.
proc mim {name a x y node yn rail yr xn xr} {
    device cap_cmim $name $x $y w $a l $a doports 0
    set e [expr {$x - $a/2.0 - 0.6}]
    # top plate: TopMetal1 strap to TopVia1 on a Metal5 pad, Via4 to Metal4
    set yt [expr {$y + $a/4.0}]
    rect metal6 [expr {$xn - 0.85}] [expr {$yt - 1.0}] [expr {$x - $a/2.0 + 1.0}] [expr {$yt + 1.0}]
    sq metal5 $xn $yt 1.0
    sq via5 $xn $yt 0.62
    rect metal5 [expr {$xn - 0.5}] [expr {$yt - 2.0}] [expr {$xn + 0.5}] [expr {$yt - 0.3}]
    sq via4 $xn [expr {$yt - 1.5}] 0.26
    jog $node $xn $yn [expr {$yt - 1.5}]
    # bottom plate: Metal5 tab to Via4 and a Metal4 jog
    set yb [expr {$y - $a/4.0}]
    rect metal5 [expr {$xr - 0.5}] [expr {$yb - 0.5}] [expr {$e + 0.1}] [expr {$yb + 0.5}]
    sq via4 $xr $yb 0.26
    jog $rail $xr $yr $yb
}

# Metal4 jog at x from the bus of net at height yb to height y, and the bus
# extended to it
proc jog {net x yb y} {
    rect metal4 [expr {$x - 0.3}] [expr {min($y, $yb) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $yb) + 0.3}]
    sq via3 $x $yb 0.26
    foreach end $::busend($net) {
        lassign $end y0 x0
        if {abs($y0 - $yb) < 0.01} {
            rect metal3 $x0 [expr {$yb - $::busw/2.0}] [expr {$x + 0.3}] [expr {$yb + $::busw/2.0}]
            return
        }
    }
    error "no bus of $net at $yb"
}

proc unit {name side} {
    lassign $::size($name) W L ng nf
    return [list $name $nf $::gate($name) $::drain($name) $::source($name) $side]
}
# A dummy of one finger, of its row's width and length
proc dummy {rail} {return [list dummy 1 $rail $rail $rail top]}
proc fw {name} {
    lassign $::size($name) W L ng nf
    return [s [expr {double($W) / $ng}]]
}
proc len {name} {return [lindex $::size($name) 1]}

# Connections, as in the schematic
foreach {name d g s} {
    MT ts vbp VIN   MTC tail vcp ts   MFB INP vbp VIN
    M1 f1 INP tail  M2 f2 INN tail
    MS1 f1 vbn GND  MS2 f2 vbn GND  MC1 d1 vcn f1  MC2 OUT vcn f2
    ML1 l1 d1 VIN   ML2 l2 d1 VIN   MLC1 d1 vcp l1  MLC2 OUT vcp l2
} {
    set drain($name) $d
    set gate($name) $g
    set source($name) $s
}

# ---------------------------------------------------------------- drawing
drc off
cellname rename (UNNAMED) ldo_ea
set dummies {}
foreach name [array names size] {set drawn($name) 0}
set x0 [expr {$xrows + $clear + 0.5}]

# Sinks and cascodes: MS row (ABBA of 3 fingers) under MC row (ABBA of 1),
# dummies at the ends, in one substrate ring
set wms [fw MS1]
set wmc [fw MC1]
set yms 10.0
set ymc [expr {$yms + $wms/2.0 + 5.0 + $wmc/2.0}]
set xe1 [row sg13_hv_nmos ms $yms $x0 $wms [len MS1] [list [dummy GND] \
    [unit MS1 bottom] [unit MS2 bottom] [unit MS2 bottom] [unit MS1 bottom] [dummy GND]]]
bus f1 [expr {$yms - 3.0}]
bus f2 [expr {$yms}]
bus GND [expr {$yms + 3.0}]
set xe2 [row sg13_hv_nmos mc $ymc $x0 $wmc [len MC1] [list [dummy GND] \
    [unit MC1 top] [unit MC2 top] [unit MC2 top] [unit MC1 top] [dummy GND]]]
bus d1 [expr {$ymc - 3.6}]
bus OUT [expr {$ymc - 1.2}]
bus f1 [expr {$ymc + 1.2}]
bus f2 [expr {$ymc + 3.6}]
set nx2 [expr {max($xe1, $xe2) + $clear}]
set ny1 [expr {$yms - $wms/2.0 - 1.3 - $clear}]
set ny2 [expr {$ymc + $wmc/2.0 + 1.3 + $clear}]
ring p $xrows $ny1 $nx2 $ny2
tie $xrows [expr {$yms + 3.0}]
set groupright $nx2

# Input pair: two rows, ABBA over BAAB, units of 2 fingers, dummies at the
# ends, in one well at the tail. The well is the dummies' rail: they are tied
# to the tail, so that no junction of theirs is biased.
set wp [fw M1]
set yp2 [expr {$ny2 + 4.0 + $clear + 1.3 + $wp/2.0}]
set yp1 [expr {$yp2 + $wp + 5.0}]
set xe1 [row sg13_hv_pmos p2 $yp2 $x0 $wp [len M1] [list [dummy tail] \
    [unit M2 bottom] [unit M1 top] [unit M1 top] [unit M2 bottom] [dummy tail]]]
bus tail [expr {$yp2 - 4.0}]
bus f1 [expr {$yp2}]
bus f2 [expr {$yp2 + 4.0}]
set xe2 [row sg13_hv_pmos p1 $yp1 $x0 $wp [len M1] [list [dummy tail] \
    [unit M1 top] [unit M2 bottom] [unit M2 bottom] [unit M1 top] [dummy tail]]]
bus tail [expr {$yp1 - 4.0}]
bus f1 [expr {$yp1}]
bus f2 [expr {$yp1 + 4.0}]
set px2 [expr {max($xe1, $xe2) + $clear}]
set py1 [expr {$yp2 - $wp/2.0 - 1.3 - $clear}]
set py2 [expr {$yp1 + $wp/2.0 + 1.3 + $clear}]
ring n $xrows $py1 $px2 $py2
rect nwell [expr {$xrows - 1.0}] [expr {$py1 - 1.0}] [expr {$px2 + 1.0}] [expr {$py2 + 1.0}]
tie $xrows [expr {$yp2 - 4.0}]
tie $xrows [expr {$yp1 - 4.0}]
set groupright [expr {max($groupright, $px2)}]

# Tail: MT, MTC and MFB in a well at VIN
set wt [fw MT]
set wtc [fw MTC]
set yt [expr {$py2 + 1.0 + 4.0 + 1.0 + $clear + 1.3 + $wtc/2.0}]
set xe1 [row sg13_hv_pmos mt $yt $x0 $wt [len MT] [list [unit MT top]]]
bus VIN [expr {$yt - 6.0}]
array set mtstripes [array get stripes]
set xe2 [row sg13_hv_pmos mtc $yt [expr {$xe1 + 2.0}] $wtc [len MTC] [list [unit MTC top]]]
lappend stripes(ts) {*}$mtstripes(ts)
bus ts $yt
bus tail [expr {$yt + 6.0}]
set yfb [expr {$yt - 10.0}]
set xe3 [row sg13_hv_pmos mfb $yfb [expr {$xe2 + 2.0}] [fw MFB] [len MFB] [list [unit MFB bottom]]]
# MFB: drain to INP, source joins the ring at the right
set xd [lindex $stripes(INP) 0]
foreach x [list $xd [lindex $stripes(VIN) 0]] {
    rect metal2 [expr {$x - 0.15}] [expr {$yfb - 0.2}] [expr {$x + 0.15}] [expr {$yfb + 0.5}]
}
sq via2 $xd $yfb 0.2
lead INP $yfb [expr {$xd + 0.3}] 0.3
set tx2 [expr {$xe3 + $clear}]
set ty1 [expr {$yt - $wtc/2.0 - 1.3 - $clear}]
set ty2 [expr {$yt + $wtc/2.0 + 1.3 + $clear}]
ring n $xrows $ty1 $tx2 $ty2
rect metal1 [lindex $stripes(VIN) 0] [expr {$yfb - 0.15}] $tx2 [expr {$yfb + 0.15}]
tie $xrows [expr {$yt - 6.0}]
set groupright [expr {max($groupright, $tx2)}]

# Load: ML row (ABBA of 3 fingers) over MLC row (ABBA of 2), in a well at VIN
set wl [fw ML1]
set wlc [fw MLC1]
set ylc [expr {$ty2 + 1.0 + 4.0 + 1.0 + $clear + 1.3 + $wlc/2.0}]
set yl [expr {$ylc + $wlc/2.0 + 5.0 + $wl/2.0}]
set xe1 [row sg13_hv_pmos mlc $ylc $x0 $wlc [len MLC1] [list [dummy VIN] \
    [unit MLC1 bottom] [unit MLC2 bottom] [unit MLC2 bottom] [unit MLC1 bottom] [dummy VIN]]]
bus d1 [expr {$ylc - 6.0}]
bus OUT [expr {$ylc - 2.0}]
bus l1 [expr {$ylc + 2.0}]
bus l2 [expr {$ylc + 6.0}]
set xe2 [row sg13_hv_pmos ml $yl $x0 $wl [len ML1] [list [dummy VIN] \
    [unit ML1 top] [unit ML2 top] [unit ML2 top] [unit ML1 top] [dummy VIN]]]
bus VIN [expr {$yl - 6.0}]
bus l1 [expr {$yl}]
bus l2 [expr {$yl + 6.0}]
set lx2 [expr {max($xe1, $xe2) + $clear}]
set ly1 [expr {$ylc - $wlc/2.0 - 1.3 - $clear}]
set ly2 [expr {$yl + $wl/2.0 + 1.3 + $clear}]
ring n $xrows $ly1 $lx2 $ly2
tapbar n $xrows $lx2 [expr {($ylc + $wlc/2.0 + $yl - $wl/2.0) / 2.0}]
rect nwell [expr {$xrows - 1.0}] [expr {$ty1 - 1.0}] [expr {$lx2 + 1.0}] [expr {$ly2 + 1.0}]
rect nwell [expr {$xrows - 1.0}] [expr {$ty1 - 1.0}] [expr {$tx2 + 1.0}] [expr {$ty2 + 1.0}]
tie $xrows [expr {$yl - 6.0}]
set groupright [expr {max($groupright, $lx2)}]

# Clamp capacitors beside their groups, right of every ring, each with its
# jogs in its own columns
set xj [expr {$groupright + 3.0}]
set xcap [expr {$xj + 8.0 + 0.6}]
proc capat {name y node yn rail yr col} {
    set a $::side($name)
    mim $name $a [expr {$::xcap + $a/2.0}] $y $node $yn $rail $yr \
        [expr {$::xj + 1.5 * $col + 1.5}] [expr {$::xj + 1.5 * $col}]
}
capat CF1 [expr {$ny1 + 7.0}] f1 [expr {$yms - 3.0}] GND [expr {$yms + 3.0}] 0
capat CF2 [expr {$ny1 + 21.0}] f2 $yms GND [expr {$yms + 3.0}] 2
capat CT $yt ts $yt VIN [expr {$yt - 6.0}] 0
capat CL1 [expr {$ly1 + 9.0}] l1 $yl VIN [expr {$yl - 6.0}] 0
capat CL2 [expr {$ly1 + 25.0}] l2 [expr {$yl + 6.0}] VIN [expr {$yl - 6.0}] 2

# Every finger of the table is drawn
foreach name [array names size] {
    if {$drawn($name) != [lindex $size($name) 2]} {
        error "$name: $drawn($name) fingers drawn, [lindex $size($name) 2] in the table"
    }
}

# Trunks in the channel, with the port and node labels at their tops
foreach net $trunks {
    set ys [lsort -real $trunky($net)]
    set xt [trunkx $net]
    rect metal4 [expr {$xt - $trunkw/2.0}] [expr {[lindex $ys 0] - 0.5}] [expr {$xt + $trunkw/2.0}] [expr {[lindex $ys end] + 0.5}]
    box values [s [expr {$xt - 0.2}]]um [s [expr {[lindex $ys end] + 0.1}]]um [s [expr {$xt + 0.2}]]um [s [expr {[lindex $ys end] + 0.4}]]um
    label $net c metal4
    if {$net in {VIN GND INP INN OUT vbn vcn vbp vcp}} {
        select area label
        port make
        select clear
    }
}

# Write the GDS
select top cell
set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/ldo_ea.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "ldo_ea: wrote $out"
quit -noprompt
