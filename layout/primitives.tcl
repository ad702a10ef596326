namespace eval draw {}

# magic rounds each coordinate to its 5 nm grid
proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# magic refuses its own commands called as ::erase, so these name magic::erase
proc draw::erase {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::erase $layer
}

proc draw::vbar {layer x y1 y2 {w 0.28}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# via1 cut 0.26 um wide and h high; metal1 and metal2 pads w wide, 0.03 um past it
# above and below
proc draw::via1 {x y {h 0.26} {w 0.32}} {
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect metal1 [expr {$x - $w / 2.0}] [expr {$y1 - 0.03}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - $w / 2.0}] [expr {$y1 - 0.03}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via2 cut w by h; metal2 pad 0.02 um past it at the sides and 0.045 um above and
# below, metal3 pad 0.025 um all round
proc draw::via2 {x y {w 0.28} {h 0.28}} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    rect metal2 [expr {$x - $dx - 0.02}] [expr {$y - $dy - 0.045}] [expr {$x + $dx + 0.02}] [expr {$y + $dy + 0.045}]
    rect metal3 [expr {$x - $dx - 0.025}] [expr {$y - $dy - 0.025}] [expr {$x + $dx + 0.025}] [expr {$y + $dy + 0.025}]
    rect via2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# via3 cut w by h; metal3 and metal4 pads 0.03 um all round
proc draw::via3 {x y {w 0.32} {h 0.32}} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - $dx - 0.03}] [expr {$y - $dy - 0.03}] [expr {$x + $dx + 0.03}] [expr {$y + $dy + 0.03}]
    }
    rect via3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# single cuts stacked from metal1 up to metal2, metal3 or metal4
proc draw::stack {x y top} {
    set levels {metal2 via1 metal3 via2 metal4 via3}
    if {![dict exists $levels $top]} { error "no via stack from metal1 to $top" }
    foreach {layer via} $levels {
        $via $x $y
        if {$layer eq $top} { break }
    }
}

# a kit device from its generator, placed at (x, y) as the generator places a cell at
# the box
proc draw::device {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

# an nfet of nf fingers w wide and l long; returns the x of its contact strips. the
# generator puts the first strip 0.145 um right of the placement point (the diffusion's
# edge), or 0.57 um inside a tap ring, and the strips a gate length plus 0.29 um apart,
# the length taken as at least 0.19 um between fingers (the kit's 0.185 on the 5 nm grid)
proc draw::nfet {name x y w l nf args} {
    device sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf $nf {*}$args
    set guard [expr {[dict exists $args guard] ? [dict get $args guard] : 1}]
    set first [expr {$x + ($guard ? 0.57 : 0.145)}]
    set pitch [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$first + $pitch * $k}]
    }
    return $strips
}

proc draw::label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::label $name c $layer
}

proc draw::port {index name layer x1 y1 x2 y2} {
    label $name $layer $x1 $y1 $x2 $y2
    magic::port make $index
}
