# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/lna_core.tcl
# run from build/layout (make layout); writes lna_core.gds there
# lna_core_in: M1 with the bias mirror, um coordinates
# lna_core_cas: the split cascode above it, in magic's internal unit of 5 nm

set ::lna_core_script 1

namespace eval inmir {}

proc inmir::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc inmir::via1 {x y {h 0.26} {w 0.32}} {
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    inmir::rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    inmir::rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    inmir::rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc inmir::via2 {x y} {
    inmir::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    inmir::rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    inmir::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc inmir::via3 {x y} {
    inmir::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    inmir::rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    inmir::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc inmir::vbar {layer x y1 y2 {w 0.28}} {
    inmir::rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# nfet of nf fingers of width w, diffusion starting at x0, centred on yc;
# returns the x of its source/drain stripes
proc inmir::nfet {name w nf x0 yc} {
    set hy [expr {$w / 2.0 + 0.44}]
    box ${x0}um [expr {$yc - $hy}]um ${x0}um [expr {$yc - $hy}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf $nf guard 0
    # a single finger has its contacts 0.44 um apart, not 0.48
    if {$nf == 1} {
        return [list [expr {$x0 + 0.145}] [expr {$x0 + 0.585}]]
    }
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x0 + 0.145 + 0.48 * $k}]
    }
    return $stripes
}

# gate poly joined at both ends of the fingers, as for M1 (each finger's own pad
# sits at one end only)
proc inmir::poly_ends {x0 nf w yc} {
    set x1 [expr {$x0 + 0.22}]
    set x2 [expr {$x0 + 0.48 * $nf + 0.29 - 0.22}]
    inmir::rect poly $x1 [expr {$yc + $w / 2.0 + 0.11}] $x2 [expr {$yc + $w / 2.0 + 0.44}]
    inmir::rect poly $x1 [expr {$yc - $w / 2.0 - 0.44}] $x2 [expr {$yc - $w / 2.0 - 0.11}]
}

proc draw_lna_core_in {} {
    set yc 40.0
    set top 45.8

    # tracks below the device row
    set t(icas) 24.75
    set t(enb) 25.75
    set t(f) 26.75
    set t(nb) 27.75
    set t(ibias) 28.75
    set t(vss) 29.75
    foreach {net x1 x2} {icas 79.8 101.2 enb 69.8 110.2 f 18.5 126.3 nb 10.0 99.0
        ibias 5.5 106.5 vss 0.3 111.0} {
        inmir::rect metal1 $x1 [expr {$t($net) - 0.25}] $x2 [expr {$t($net) + 0.25}]
    }

    # g trunk (metal3) under the s strap; it feeds M1's lower gate strap at every
    # eighth drain column, so that the strap adds almost no resistance along its length
    set gt1 31.0
    set gt2 33.6
    inmir::rect metal3 11.2 $gt1 109.5 $gt2

    # vss strap on the left edge
    inmir::rect metal2 0 0 2.0 $top
    inmir::via1 1.0 $t(vss)

    # substrate ties above and below the row
    foreach y0 [list [expr {$yc + 2.4}] [expr {$yc - 2.9}]] {
        inmir::rect psubdiff 0.5 $y0 110.5 [expr {$y0 + 0.5}]
        inmir::rect psc 0.7 [expr {$y0 + 0.165}] 110.3 [expr {$y0 + 0.335}]
        inmir::rect locali 0.5 [expr {$y0 + 0.085}] 110.5 [expr {$y0 + 0.415}]
        inmir::rect mcon 1.2 [expr {$y0 + 0.165}] 1.8 [expr {$y0 + 0.335}]
        inmir::rect metal1 0.5 [expr {$y0 + 0.05}] 1.9 [expr {$y0 + 0.45}]
        inmir::via1 1.0 [expr {$y0 + 0.25}]
    }

    # M1: 176 fingers, drains up to the x strap, sources down to the s strap
    set x0 12.0
    set nf 176
    set s1 [inmir::nfet in_m1 2 $nf $x0 $yc]
    inmir::poly_ends $x0 $nf 2 $yc
    set xr [expr {$x0 + 0.48 * $nf + 0.29}]
    set bl [expr {$x0 - 0.8}]
    set br [expr {$xr + 0.2}]
    inmir::rect metal1 $bl [expr {$yc + 1.16}] [expr {$br + 0.6}] [expr {$yc + 2.16}]
    inmir::rect metal1 $bl [expr {$yc - 2.16}] [expr {$br + 0.6}] [expr {$yc - 1.16}]
    inmir::rect metal1 $bl [expr {$yc - 2.16}] [expr {$bl + 0.6}] [expr {$yc + 2.16}]
    inmir::rect metal1 $br [expr {$yc - 2.16}] [expr {$br + 0.6}] [expr {$yc + 2.16}]
    set k 0
    foreach x $s1 {
        if {$k % 2} {
            inmir::via1 $x [expr {$yc + 0.55}] 0.66
            inmir::vbar metal2 $x [expr {$yc + 0.19}] $top 0.32
            foreach y {43.6 44.1 44.6 45.1} { inmir::via2 $x $y }
            # every eighth drain column: more columns add g-s capacitance, not speed
            if {$k % 16 == 1} {
                inmir::via1 $x [expr {$yc - 1.66}]
                inmir::vbar metal2 $x [expr {$gt1 + 0.8}] [expr {$yc - 1.66}] 0.32
                foreach y {32.0 32.5} { inmir::via2 $x $y }
            }
        } else {
            inmir::via1 $x [expr {$yc - 0.55}] 0.66
            inmir::vbar metal2 $x 34.0 [expr {$yc - 0.19}] 0.32
            foreach y {34.4 34.9 35.4 35.9 36.4} { inmir::via2 $x $y }
        }
        incr k
    }
    inmir::rect metal3 3.0 43.2 143.0 $top
    inmir::rect metal3 0 34.0 [expr {$xr + 0.2}] 36.8

    # metal4 doubles the s strap: 4.4 mA flows along it to the port
    inmir::rect metal4 0 34.0 [expr {$xr + 0.2}] 36.8
    set k 0
    foreach x $s1 {
        if {$k % 2} { inmir::via3 $x 35.4 }
        incr k
    }

    # dummy at the left end: one metal1 sheet ties its gates, sources and drains to vss
    set d1 7.3
    inmir::nfet in_dummy_l 2 2 $d1 $yc
    inmir::rect metal1 $d1 [expr {$yc - 1.44}] [expr {$d1 + 1.25}] [expr {$yc + 1.44}]
    inmir::rect metal1 0.5 [expr {$yc - 0.3}] $d1 [expr {$yc + 0.3}]
    inmir::via1 1.0 $yc

    # Mb, two fingers at each end of M1; drains nb, gates ibias
    foreach {name xb side} [list mir_mb_l 9.75 -1 mir_mb_r [expr {$xr + 1.0}] 1] {
        set sb [inmir::nfet $name 2 2 $xb $yc]
        inmir::poly_ends $xb 2 2 $yc
        set xg [expr {$xb + 0.385}]
        set xt [expr {$xb + 0.865}]
        inmir::rect metal1 [expr {$xt - 0.145}] [expr {$yc + 1.16}] [expr {$xt + 0.145}] [expr {$yc + 1.52}]
        if {$side < 0} { set xv [expr {$xb - 0.6}] } else { set xv [expr {$xb + 1.85}] }
        inmir::rect metal1 [expr {min($xv, $xg)}] [expr {$yc - 1.39}] [expr {max($xv, $xg)}] [expr {$yc - 1.16}]
        inmir::via1 $xv [expr {$yc - 1.275}]
        inmir::vbar metal2 $xv $t(ibias) [expr {$yc - 1.275}]
        inmir::via1 $xv $t(ibias)
        foreach x $sb net {vss nb vss} {
            inmir::via1 $x $yc
            inmir::vbar metal2 $x $t($net) $yc
            inmir::via1 $x $t($net)
        }
    }

    # Mc, one finger beside Mb: gate f, drain icas
    set xc [expr {$xr + 3.45}]
    set sc [inmir::nfet mir_mc 2 1 $xc $yc]
    set gate_nets {}
    lappend gate_nets [list $xc 2 f $t(f)]
    foreach x $sc net {vss icas} {
        inmir::via1 $x $yc 0.26 0.26
        inmir::vbar metal2 $x $t($net) $yc
        inmir::via1 $x $t($net)
    }

    # dummy at the right end
    set d2 [expr {$xc + 1.97}]
    inmir::nfet in_dummy_r 2 2 $d2 $yc
    inmir::rect metal1 $d2 [expr {$yc - 1.44}] [expr {$d2 + 1.25}] [expr {$yc + 1.44}]
    inmir::via1 [expr {$d2 + 0.625}] [expr {$yc - 0.9}]
    inmir::vbar metal2 [expr {$d2 + 0.625}] $t(vss) [expr {$yc - 0.9}]
    inmir::via1 [expr {$d2 + 0.625}] $t(vss)

    # disable switches: Sb on ibias, Sf on f, Sg on g
    set xs [expr {$d2 + 2.45}]
    foreach {name w net} {mir_sb 2 ibias mir_sf 1 f mir_sg 0.42 g} {
        set ss [inmir::nfet $name $w 1 $xs $yc]
        lappend gate_nets [list $xs $w enb $t(enb)]
        foreach x $ss n [list vss $net] {
            inmir::via1 $x $yc 0.26 0.26
            if {$n eq "g"} {
                inmir::vbar metal2 $x 32.0 $yc
                inmir::via2 $x 32.0
                continue
            }
            inmir::vbar metal2 $x $t($n) $yc
            inmir::via1 $x $t($n)
        }
        set xs [expr {$xs + 1.97}]
    }

    # single-finger gates: pad on top, led right into the gap, then down
    foreach item $gate_nets {
        lassign $item xd w net yt
        set xg [expr {$xd + 0.365}]
        set xv [expr {$xd + 1.37}]
        set yp [expr {$yc + $w / 2.0 + 0.275}]
        inmir::rect metal1 [expr {$xg - 0.145}] [expr {$yp - 0.115}] $xv [expr {$yp + 0.115}]
        set yq [expr {$yc - $w / 2.0 - 0.39}]
        inmir::rect metal1 [expr {$xg - 0.145}] [expr {$yq - 0.13}] [expr {$xg + 0.145}] $yq
        inmir::via1 $xv $yp
        inmir::vbar metal2 $xv $yt $yp
        inmir::via1 $xv $yt
    }

    # resistors, bottom band; heads at y 0.5 to 2.66 and 21.6 to 23.8
    set yb 0.5
    foreach {name x l} {mir_rf 42.0 19.1 mir_r1a 9.0 19.14 mir_r1b 11.5 19.14
        mir_r1c 14.0 19.14 mir_r1d 16.5 19.14 mir_r1e 19.0 19.14} {
        box ${x}um ${yb}um ${x}um ${yb}um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    }
    box 22.0um 13.4um 22.0um 13.4um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 mir_rlvl l 6.2 guard 0

    # g: metal3 from the trunk to the bottom edge, Rf beside it
    inmir::rect metal3 33.0 0 41.0 $gt1
    inmir::via1 42.175 23.1 0.6
    inmir::vbar metal2 42.175 23.1 $t(ibias)
    inmir::via1 42.175 $t(ibias)
    inmir::via1 42.175 1.6 0.6
    inmir::rect metal2 41.3 1.415 42.335 1.785
    inmir::via2 41.5 1.6
    inmir::rect metal3 40.5 1.3 41.7 1.9

    # R1 in five segments, ibias at the first top, f at the last bottom
    inmir::via1 9.175 23.1 0.6
    inmir::vbar metal2 9.175 23.1 $t(ibias)
    inmir::rect metal1 9.05 0.6 11.8 1.5
    inmir::rect metal1 11.55 22.9 14.3 23.7
    inmir::rect metal1 14.05 0.6 16.8 1.5
    inmir::rect metal1 16.55 22.9 19.3 23.7
    inmir::via1 19.175 1.3 0.6
    inmir::vbar metal2 19.175 1.3 $t(f)
    inmir::via1 19.175 $t(f)

    # Rlvl: ibias at its top, nb at its bottom
    inmir::via1 22.345 23.1 0.6
    inmir::vbar metal2 22.345 23.1 $t(ibias)
    inmir::via1 22.345 $t(ibias)
    inmir::via1 22.345 14.1 0.6
    inmir::rect metal2 22.2 13.9 24.3 14.3
    inmir::vbar metal2 24.15 13.9 $t(nb)
    inmir::via1 24.15 $t(nb)

    # Cf: two 22.4 um units; bottom plates (met3) vss, top plates (met4) f.  With
    # nx 2 the generator puts its bounding box 25.46 um right of the drawn plates.
    box 120.46um 0.5um 120.46um 0.5um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mir_cf w 22.4 l 22.4 nx 2
    inmir::rect metal3 119.2 0.5 120.5 23.3
    inmir::rect metal4 106.0 22.6 107.0 24.2
    inmir::rect metal4 131.5 22.6 132.5 24.2
    inmir::rect metal4 106.0 23.6 132.5 24.2
    inmir::rect metal4 125.7 23.6 126.3 25.2
    inmir::via3 126.0 24.9
    inmir::rect metal3 125.8 24.71 126.2 26.25
    inmir::via2 126.0 26.0
    inmir::vbar metal2 126.0 26.0 $t(f)
    inmir::via1 126.0 $t(f)
    inmir::rect metal3 93.3 1.9 95.2 2.7
    inmir::via2 93.6 2.3
    inmir::vbar metal2 93.6 2.3 $t(vss)
    inmir::via1 93.6 $t(vss)

    # ibias, enb and icas down to the bottom edge
    foreach {net x} {ibias 60.3 enb 70.3 icas 80.3} {
        inmir::rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $t($net)
        inmir::via1 $x $t($net)
    }

    # ports
    set k 1
    foreach {net layer x1 y1 x2 y2} [list \
        x metal3 3.0 43.2 143.0 $top \
        g metal3 33.0 0 41.0 1.0 \
        s metal3 0 34.0 2.0 36.8 \
        ibias metal2 60.0 0 60.6 1.0 \
        icas metal2 80.0 0 80.6 1.0 \
        enb metal2 70.0 0 70.6 1.0 \
        vss metal2 0 0 2.0 $top] {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c $layer
        port make $k
        incr k
    }
}

namespace eval cas {
    # generator geometry, w 2 l 0.3 topc 0 botc 1 guard 1, origin at its lower left
    variable pitch 118
    variable contact0 114
    variable gate0 173

    # row frame, relative to the device's origin
    # cg_on, cg_hi, cg_lo, vss: the lines of cg_hi and cg_lo feed three
    # times the gate area of cg_on and are three times as wide
    variable gate_line_h {120 360 360 88}
    variable gate_space 60
    # x and vdd run over the diffusion and only out's stripes leave it, so
    # that no x stripe runs beside an out stripe outside the device
    variable sd_lines {x {165 345} vdd {375 555} out {760 960}}
}

proc cas::um {n} {
    return [format %.3fum [expr {$n * 0.005}]]
}

proc cas::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 on a met1 stripe of width 64 crossing a met2 line
proc cas::via1 {xc y1 y2} {
    rect via1 [expr {$xc - 26}] [expr {$y1 + 18}] [expr {$xc + 26}] [expr {$y2 - 18}]
}

# via2 over a met2 line and a met3 strap
proc cas::via2 {x1 x2 y1 y2} {
    rect via2 [expr {$x1 + 20}] [expr {$y1 + 30}] [expr {$x2 - 20}] [expr {$y2 - 30}]
}

# met2 line to a met4 strap 200 wide through a met3 pad
proc cas::stack23 {x1 x2 y1 y2} {
    set yc [expr {($y1 + $y2) / 2}]
    rect metal3 $x1 [expr {$yc - 100}] $x2 [expr {$yc + 100}]
    rect via2 [expr {$x1 + 30}] [expr {$y1 + 30}] [expr {$x2 - 30}] [expr {$y2 - 30}]
    rect via3 [expr {$x1 + 30}] [expr {$yc - 70}] [expr {$x2 - 30}] [expr {$yc + 70}]
}

# unit of every pair of fingers in a row; row 1 is row 0 reversed, so that
# the pattern is point-symmetric and the seven units share one centroid.
# B units take the row ends: the step is (A + C1 + C2 + C3) / A, and B,
# which only shares out with A, never enters it.
proc cas::row_units {row pairs} {
    set cycle {B1 C1 A C2 B2 C3 B3}
    set units {}
    for {set j 0} {$j < $pairs} {incr j} {
        lappend units [lindex $cycle [expr {$j % 7}]]
    }
    if {$row == 1} {
        set units [lreverse $units]
    }
    return $units
}

proc cas::draw_row {row x0 y0 right} {
    variable pitch
    variable contact0
    variable gate0
    variable gate_line_h
    variable gate_space
    variable sd_lines

    # one dummy at each end, then 77 pairs of fingers around a drain
    set pairs 77
    set nf [expr {2 * $pairs + 2}]
    set width [expr {228 + $nf * $pitch}]

    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 cas_row$row \
        w 2 l 0.3 nf $nf m 1 topc 0 botc 1 guard 1 \
        viagl 100 viagr 100 viagt 0 viagb 0

    # gate lines: cg_on, cg_hi, cg_lo, vss
    set gate_y {}
    set top [expr {$y0 - 100}]
    foreach height $gate_line_h {
        lappend gate_y [list [expr {$top - $height}] $top]
        set top [expr {$top - $height - $gate_space}]
    }
    foreach line [lrange $gate_y 0 2] {
        rect metal2 [expr {$x0 + 100}] [lindex $line 0] $right [lindex $line 1]
    }
    set vss_line [lindex $gate_y 3]
    rect metal2 0 [lindex $vss_line 0] [expr {$x0 + $width + 100}] [lindex $vss_line 1]

    # guard ring sides down to the vss line, the substrate ties
    foreach xr [list $x0 [expr {$x0 + $width}]] {
        rect metal1 [expr {$xr - 32}] [lindex $vss_line 0] [expr {$xr + 32}] [expr {$y0 + 647}]
        via1 $xr {*}$vss_line
    }

    # source and drain lines: x, vdd, out
    set sd_y [dict create]
    foreach {net offsets} $sd_lines {
        set line [lmap offset $offsets {expr {$y0 + $offset}}]
        dict set sd_y $net $line
        rect metal2 [expr {$x0 + 60}] [lindex $line 0] [expr {$x0 + $width - 60}] [lindex $line 1]
    }

    # fingers: gate stubs down, contact stripes up
    set units [row_units $row $pairs]
    for {set k 0} {$k < $nf} {incr k} {
        if {$k == 0 || $k == $nf - 1} {
            set unit dummy
        } else {
            set unit [lindex $units [expr {($k - 1) / 2}]]
        }
        set xc [expr {$x0 + $gate0 + $k * $pitch}]
        if {$unit eq "dummy"} {
            # gate tied to its source and drain (both x), so that lvs drops it
            rect metal1 [expr {$xc - 40}] [expr {$y0 + 79}] [expr {$xc + 40}] [expr {$y0 + 200}]
            continue
        }
        switch -glob $unit {
            A  {set line [lindex $gate_y 0]}
            B* {set line [lindex $gate_y 1]}
            C* {set line [lindex $gate_y 2]}
        }
        rect metal1 [expr {$xc - 32}] [lindex $line 0] [expr {$xc + 32}] [expr {$y0 + 125}]
        via1 $xc {*}$line
    }
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 1 || $i == 0 || $i == $nf} {
            set line [dict get $sd_y x]
        } else {
            set unit [lindex $units [expr {$i / 2 - 1}]]
            if {[string match C* $unit]} {
                set line [dict get $sd_y vdd]
            } else {
                set line [dict get $sd_y out]
            }
        }
        set xc [expr {$x0 + $contact0 + $i * $pitch}]
        rect metal1 [expr {$xc - 23}] [expr {$y0 + 157}] [expr {$xc + 23}] [lindex $line 1]
        rect metal1 [expr {$xc - 32}] [lindex $line 0] [expr {$xc + 32}] [lindex $line 1]
        via1 $xc {*}$line
    }

    return [list $gate_y $sd_y $width]
}

proc draw_lna_core_cas {} {
    set width 29200
    set x0 5280
    set band_left 600
    set band_right 28600
    set row_below [expr {100 + [tcl::mathop::+ {*}$cas::gate_line_h] + 3 * $cas::gate_space}]
    set row_above [lindex [dict get $cas::sd_lines out] 1]
    set y0 [expr {620 + $row_below}]
    set y1 [expr {$y0 + $row_above + 100 + $row_below}]
    set rows [list $y0 $y1]
    set top [expr {$y1 + $row_above + 100}]
    set vdd_band [list $top [expr {$top + 500}]]
    set out_band [list [expr {$top + 600}] [expr {$top + 1200}]]
    set height [lindex $out_band 1]

    # vss strap and x strap
    cas::rect metal2 0 0 400 $height
    cas::rect metal3 $band_left 0 $band_right 600

    set frames {}
    foreach row {0 1} y0 $rows {
        lappend frames [cas::draw_row $row $x0 $y0 $width]
    }
    set row_width [lindex $frames 0 2]

    # top bands: vdd on met3, out on met4 above it
    cas::rect metal3 $band_left [lindex $vdd_band 0] $width [lindex $vdd_band 1]
    cas::rect metal4 $band_left [lindex $out_band 0] $band_right [lindex $out_band 1]

    # straps: x (met3) up from the bottom, vdd (met3) and out (met4) down from the top
    set x_top [lindex [dict get [lindex $frames 1 1] x] 1]
    set vdd_bottom [lindex [dict get [lindex $frames 0 1] vdd] 0]
    set out_bottom [lindex [dict get [lindex $frames 0 1] out] 0]
    for {set k 0} {$k < 8} {incr k} {
        set xb [expr {$x0 + 400 + $k * 2300}]
        set xs [list $xb [expr {$xb + 200}]]
        set vs [list [expr {$xb + 700}] [expr {$xb + 900}]]
        set os [list [expr {$xb + 1400}] [expr {$xb + 1600}]]
        cas::rect metal3 [lindex $xs 0] 0 [lindex $xs 1] $x_top
        cas::rect metal3 [lindex $vs 0] $vdd_bottom [lindex $vs 1] [lindex $vdd_band 1]
        cas::rect metal4 [lindex $os 0] $out_bottom [lindex $os 1] [lindex $out_band 1]
        foreach frame $frames {
            set sd_y [lindex $frame 1]
            cas::via2 {*}$xs {*}[dict get $sd_y x]
            cas::via2 {*}$vs {*}[dict get $sd_y vdd]
            cas::stack23 {*}$os {*}[dict get $sd_y out]
        }
    }

    # cascode gate straps at the right, joining the two rows
    set xg [expr {$x0 + $row_width + 400}]
    for {set n 0} {$n < 3} {incr n} {
        set x1 [expr {$xg + $n * 160}]
        set x2 [expr {$x1 + 80}]
        set lo [lindex $frames 0 0 $n]
        set hi [lindex $frames 1 0 $n]
        cas::rect metal3 $x1 [lindex $lo 0] $x2 [lindex $hi 1]
        foreach line [list $lo $hi] {
            cas::rect via2 [expr {$x1 + 12}] [expr {[lindex $line 0] + 16}] [expr {$x2 - 12}] [expr {[lindex $line 1] - 16}]
        }
    }

    # ports
    set gates [lindex $frames 1 0]
    set ports [list \
        x metal3 [list $band_left 0 $band_right 600] \
        out metal4 [list $band_left [lindex $out_band 0] $band_right [lindex $out_band 1]] \
        vdd metal3 [list $band_left [lindex $vdd_band 0] $width [lindex $vdd_band 1]] \
        cg_on metal2 [list [expr {$width - 400}] [lindex $gates 0 0] $width [lindex $gates 0 1]] \
        cg_hi metal2 [list [expr {$width - 400}] [lindex $gates 1 0] $width [lindex $gates 1 1]] \
        cg_lo metal2 [list [expr {$width - 400}] [lindex $gates 2 0] $width [lindex $gates 2 1]] \
        vss metal2 [list 0 0 400 $height]]
    set index 1
    foreach {name layer area} $ports {
        box values {*}[lmap n $area {cas::um $n}]
        label $name c $layer
        port make $index
        incr index
    }
}

# core: the cascode above M1, their x and vss straps joined
proc draw_lna_core {} {
    set cas_y 45.8

    box 0um 0um 0um 0um
    getcell lna_core_in child 0 0 parent 0 0
    identify in
    box 0um ${cas_y}um 0um ${cas_y}um
    getcell lna_core_cas child 0 0 parent 0 ${cas_y}um
    identify cas

    inmir::rect metal3 3.0 43.2 143.0 48.8
    inmir::rect metal2 0 0 2.0 [expr {$cas_y + 31.78}]

    # the mirror's filter node and Mb's drain (tracks at y 26.75 and 27.75 um) keep the
    # names that signoff's flat netlist gives them, so that the benches probe
    # v(xdut.xcore.xmir_f) in either extraction
    foreach {name y} {xmir_f 26.75 xmir_nb 27.75} {
        inmir::rect metal1 60.0 [expr {$y - 0.25}] 60.5 [expr {$y + 0.25}]
        label $name c metal1
    }

    # ports in lna_core's order, on metal of this cell over the blocks' own
    set k 1
    foreach {net layer x1 y1 x2 y2} [list \
        g metal3 33.0 0 41.0 1.0 \
        s metal3 0 34.0 2.0 36.8 \
        x metal3 3.0 43.2 143.0 48.8 \
        out metal4 3.0 [expr {$cas_y + 28.78}] 143.0 [expr {$cas_y + 31.78}] \
        vdd metal3 3.0 [expr {$cas_y + 25.78}] 146.0 [expr {$cas_y + 28.28}] \
        ibias metal2 60.0 0 60.6 1.0 \
        icas metal2 80.0 0 80.6 1.0 \
        cg_on metal2 144.0 [expr {$cas_y + 19.38}] 146.0 [expr {$cas_y + 19.98}] \
        cg_hi metal2 144.0 [expr {$cas_y + 17.28}] 146.0 [expr {$cas_y + 19.08}] \
        cg_lo metal2 144.0 [expr {$cas_y + 15.18}] 146.0 [expr {$cas_y + 16.98}] \
        enb metal2 70.0 0 70.6 1.0 \
        vss metal2 0 0 2.0 [expr {$cas_y + 31.78}]] {
        inmir::rect $layer $x1 $y1 $x2 $y2
        label $net c $layer
        port make $k
        incr k
    }
}

foreach old [glob -nocomplain *.mag] { file delete $old }
load lna_core_in -silent
draw_lna_core_in
save lna_core_in
load lna_core_cas -silent
draw_lna_core_cas
save lna_core_cas
load lna_core -silent
draw_lna_core
select top cell
puts "lna_core bbox [box values]"
save lna_core
writeall force
gds write lna_core.gds
quit -noprompt
