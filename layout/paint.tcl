# Shared painting procedures of the layout scripts

# Paint one rectangle, corners in um snapped to the 5 nm grid
proc s {v} {return [format %.3f [expr {round($v * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box values [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}

# Draw a via cut centred on a point
# Pads of 0.4 um keep a lone via within the metal area rule (0.144 um²).
proc via {type x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $type]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $type]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a tie ring of diffusion with a contact strip and metal1 over it
proc ring {diff contact x1 y1 x2 y2} {
    global ring_width
    set h [expr {$ring_width / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
                            $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
                            [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set inset [expr {$ring_width + 0.2}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $h - 0.08}] [expr {$x2 - $inset}] [expr {$y1 + $h + 0.08}]
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - $h - 0.08}] [expr {$x2 - $inset}] [expr {$y2 - $h + 0.08}]
    rect $contact [expr {$x1 + $h - 0.08}] [expr {$y1 + $inset}] [expr {$x1 + $h + 0.08}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - $h - 0.08}] [expr {$y1 + $inset}] [expr {$x2 - $h + 0.08}] [expr {$y2 - $inset}]
}

# Make one cell for each device size from the kit's generator, and return it
set count 0
proc cell_of {type params} {
    global cells count
    set key "$type $params"
    if {![info exists cells($key)]} {
        set instance tmp[incr count]
        box 0 0 0 0
        magic::gencell sg13g2::$type $instance {*}[dict merge [sg13g2::${type}_defaults] $params]
        set cells($key) [instance list celldef $instance]
        select cell $instance
        delete
    }
    return $cells($key)
}
