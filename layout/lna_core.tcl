# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/lna_core.tcl
# run from build/layout (make layout); writes lna_core.gds there
# lna_core_in: M1 with the bias mirror; lna_core_cas: the split cascode above it

set ::lna_core_script 1
source [file join [file dirname [info script]] primitives.tcl]

namespace eval inmir {}

# M1's gate, contacted at every finger along both poly end bars; Mb's pairs sit in the
# same diffusion, their poly apart from the bars. fingers k: centre x0 + 0.385 + 0.48 k;
# strips i: x0 + 0.145 + 0.48 i; the generator pads the top of odd fingers and the bottom
# of even ones
proc inmir::m1_gate {x0 nf yc mb_at bl br} {
    set xf {}
    for {set k 0} {$k < $nf} {incr k} { lappend xf [expr {$x0 + 0.385 + 0.48 * $k}] }
    set mb {}
    foreach j $mb_at { lappend mb $j [expr {$j + 1}] }
    set last [lindex $xf end]

    # poly bars: 0.21 um clear of Mb's fingers and pads; Mb's own bar joins its pair below
    set top [list [expr {[lindex $xf 0] - 0.165}]]
    set bottom [list [expr {[lindex $xf 0] - 0.165}]]
    foreach j $mb_at {
        set a [lindex $xf $j]
        set b [lindex $xf [expr {$j + 1}]]
        lappend top [expr {$a - 0.285}] [expr {$b + 0.375}]
        lappend bottom [expr {$a - 0.375}] [expr {$b + 0.285}]
        draw::rect poly [expr {$a - 0.165}] [expr {$yc - 1.44}] [expr {$b + 0.075}] [expr {$yc - 1.11}]
    }
    lappend top [expr {$last + 0.165}]
    lappend bottom [expr {$last + 0.165}]
    foreach {x1 x2} $top { draw::rect poly $x1 [expr {$yc + 1.11}] $x2 [expr {$yc + 1.44}] }
    foreach {x1 x2} $bottom { draw::rect poly $x1 [expr {$yc - 1.44}] $x2 [expr {$yc - 1.11}] }

    # li bars over the contacts, 0.17 um clear of Mb's pads
    set top [list [expr {[lindex $xf 0] - 0.165}]]
    set bottom [list [expr {[lindex $xf 0] - 0.165}]]
    foreach j $mb_at {
        set a [lindex $xf $j]
        set b [lindex $xf [expr {$j + 1}]]
        lappend top [expr {$b - 0.335}] [expr {$b + 0.335}]
        lappend bottom [expr {$a - 0.335}] [expr {$a + 0.335}]
    }
    lappend top [expr {$last + 0.165}]
    lappend bottom [expr {$last + 0.165}]
    foreach {x1 x2} $top { draw::rect locali $x1 [expr {$yc + 1.19}] $x2 [expr {$yc + 1.36}] }
    foreach {x1 x2} $bottom { draw::rect locali $x1 [expr {$yc - 1.36}] $x2 [expr {$yc - 1.19}] }

    # a licon and an mcon at each end that has no pad of the generator, but beside Mb,
    # where the li bar ends too near (those two fingers take the next finger's contact)
    set skip {}
    foreach j $mb_at { lappend skip "t[expr {$j + 2}]" "b[expr {$j - 1}]" }
    for {set k 0} {$k < $nf} {incr k} {
        if {[lsearch $mb $k] >= 0} { continue }
        set x [lindex $xf $k]
        if {$k % 2} { set side b; set y [expr {$yc - 1.275}] } else { set side t; set y [expr {$yc + 1.275}] }
        if {[lsearch $skip "$side$k"] >= 0} { continue }
        foreach layer {polycont viali} {
            draw::rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # metal1 gate bars above and below the row, joined at the row ends; notched round Mb's
    # pads, the lower one for Mb's gate lead
    draw::rect metal1 $bl [expr {$yc + 1.16}] [expr {$br + 0.6}] [expr {$yc + 2.16}]
    draw::rect metal1 $bl [expr {$yc - 2.16}] [expr {$br + 0.6}] [expr {$yc - 1.16}]
    draw::rect metal1 $bl [expr {$yc - 2.16}] [expr {$bl + 0.6}] [expr {$yc + 2.16}]
    draw::rect metal1 $br [expr {$yc - 2.16}] [expr {$br + 0.6}] [expr {$yc + 2.16}]
    set leads {}
    foreach j $mb_at {
        set a [lindex $xf $j]
        set b [lindex $xf [expr {$j + 1}]]
        set xi [expr {$x0 + 0.145 + 0.48 * ($j - 1)}]
        draw::erase metal1 [expr {$b - 0.285}] [expr {$yc + 1.0}] [expr {$b + 0.285}] [expr {$yc + 1.60}]
        draw::erase metal1 [expr {$xi - 0.30}] [expr {$yc - 2.2}] [expr {$a + 0.285}] [expr {$yc - 1.0}]
        # the top pad's metal1 grown to the least area; the bottom pad led to ibias's column
        draw::rect metal1 [expr {$b - 0.145}] [expr {$yc + 1.16}] [expr {$b + 0.145}] [expr {$yc + 1.46}]
        draw::rect metal1 [expr {$a - 0.145}] [expr {$yc - 2.0}] [expr {$a + 0.145}] [expr {$yc - 1.16}]
        draw::rect metal1 [expr {$xi - 0.16}] [expr {$yc - 2.0}] [expr {$a + 0.145}] [expr {$yc - 1.65}]
        lappend leads $xi [expr {$yc - 1.825}]
    }
    return $leads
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
    set t(nbg) 30.75
    foreach {net x1 x2} {icas 79.8 103.5 enb 69.8 112.5 f 18.5 126.3 nb 10.0 99.0
        ibias 5.5 108.8 vss 0.3 113.3 nbg 25.185 76.145} {
        draw::rect metal1 $x1 [expr {$t($net) - 0.25}] $x2 [expr {$t($net) + 0.25}]
    }

    # g trunk (metal3 and metal4) over the lower gate bar, so that each drain column's feed
    # is a via on the bar and no g column runs beside a source column
    # (doc/notes/input-gate-feed-capacitance.md); the s strap below it, 1 um apart
    set gt1 36.3
    set gt2 38.84
    set st1 32.0
    set st2 35.3

    # vss strap on the left edge
    draw::rect metal2 0 0 2.0 $top
    draw::via1 1.0 $t(vss)

    # M1, 176 fingers, with Mb's two pairs at its quarter points: their centroid is M1's,
    # and under a bowl-shaped gradient a row's mean sits near its quarter points (0.29 of
    # its length from the centre); Mb's sources are M1's source strips
    set x0 12.0
    set mb_at {44 134}
    set nf [expr {176 + 2 * [llength $mb_at]}]
    # each fet's diffusion centred on yc, its cell 0.44 um lower for the gate pads
    set s1 [draw::nfet in_m1 $x0 [expr {$yc - 1.44}] 2 0.15 $nf guard 0]
    set xr [expr {$x0 + 0.48 * $nf + 0.29}]
    set bl [expr {$x0 - 0.8}]
    set br [expr {$xr + 0.2}]
    set leads [inmir::m1_gate $x0 $nf $yc $mb_at $bl $br]
    set nb_strips {}
    set ibias_strips {}
    foreach j $mb_at {
        lappend nb_strips [expr {$j + 1}]
        lappend ibias_strips [expr {$j - 1}]
    }

    # substrate ties above and below the row, metalled along their length, and a ring
    # round M1 (sides at x 10.0 and past the row's right end)
    set ring_r [expr {$xr + 1.2}]
    foreach y0 [list [expr {$yc + 2.4}] [expr {$yc - 2.9}]] {
        draw::rect psubdiff 0.5 $y0 110.5 [expr {$y0 + 0.5}]
        draw::rect psc 0.7 [expr {$y0 + 0.165}] 110.3 [expr {$y0 + 0.335}]
        draw::rect locali 0.5 [expr {$y0 + 0.085}] 110.5 [expr {$y0 + 0.415}]
        draw::rect viali 0.7 [expr {$y0 + 0.165}] 110.3 [expr {$y0 + 0.335}]
        draw::rect metal1 0.5 [expr {$y0 + 0.05}] 110.5 [expr {$y0 + 0.45}]
        draw::via1 1.0 [expr {$y0 + 0.25}]
    }
    foreach x1 [list 10.0 $ring_r] {
        set y1 [expr {$yc - 2.9}]
        set y2 [expr {$yc + 2.9}]
        draw::rect psubdiff $x1 $y1 [expr {$x1 + 0.5}] $y2
        draw::rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x1 + 0.335}] [expr {$y2 - 0.165}]
        draw::rect locali [expr {$x1 + 0.085}] $y1 [expr {$x1 + 0.415}] $y2
        draw::rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x1 + 0.335}] [expr {$y2 - 0.165}]
        draw::rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x1 + 0.45}] [expr {$y2 - 0.05}]
    }
    # the ring's right side to the vss track, so that the tie metal is fed at both ends
    set xv [expr {$ring_r + 0.25}]
    draw::via1 $xv [expr {$yc - 2.65}]
    draw::vbar metal2 $xv $t(vss) [expr {$yc - 2.65}] 0.32
    draw::via1 $xv $t(vss)

    # columns: drains up to the x strap; sources down to the s strap; a feed from the lower
    # gate bar into the trunk at every other drain column; Mb's drains down to nb and
    # Mb's gate leads down to nbg
    set i 0
    foreach x $s1 {
        if {$i % 2 == 0} {
            draw::via1 $x [expr {$yc - 0.55}] 0.66
            draw::vbar metal2 $x $st1 [expr {$yc - 0.19}] 0.32
            for {set y [expr {$st1 + 0.4}]} {$y < $st2 - 0.3} {set y [expr {$y + 0.5}]} { draw::via2 $x $y }
        } elseif {[lsearch $nb_strips $i] >= 0} {
            draw::via1 $x [expr {$yc - 0.55}] 0.66
            draw::vbar metal2 $x $t(nb) [expr {$yc - 0.19}] 0.32
            draw::via1 $x $t(nb)
        } else {
            draw::via1 $x [expr {$yc + 0.55}] 0.66
            draw::vbar metal2 $x [expr {$yc + 0.19}] $top 0.32
            foreach y {43.6 44.1 44.6 45.1} { draw::via2 $x $y }
            if {[lsearch $ibias_strips $i] < 0} {
                draw::stack $x [expr {$yc - 1.66}] metal3
            }
        }
        incr i
    }
    foreach {x y} $leads {
        draw::via1 $x $y
        draw::vbar metal2 $x $t(nbg) $y 0.32
        draw::via1 $x $t(nbg)
    }

    # the upper gate bar fed from the trunk at every eighth strip: metal4 over a source
    # strip, where no drain column runs, then via3, via2 and via1 down onto the bar
    set i 0
    foreach x $s1 {
        set near 0
        foreach j $mb_at { if {$i >= $j - 4 && $i <= $j + 6} { set near 1 } }
        if {$i % 8 == 4 && !$near} {
            draw::stack $x [expr {$yc + 1.66}] metal4
            draw::rect metal3 [expr {$x - 0.19}] [expr {$yc + 1.47}] [expr {$x + 0.19}] [expr {$yc + 2.12}]
            draw::vbar metal4 $x [expr {$gt2 - 0.5}] [expr {$yc + 1.85}] 0.38
        }
        incr i
    }

    # trunk, s strap and the x strap
    set trunk_r [expr {$xr + 14.0}]
    draw::rect metal3 $bl $gt1 $trunk_r $gt2
    draw::rect metal4 $bl $gt1 $br $gt2
    for {set x [expr {$bl + 0.5}]} {$x < $br - 0.2} {set x [expr {$x + 0.96}]} {
        foreach y [list [expr {$gt1 + 0.5}] [expr {$gt2 - 0.6}]] { draw::via3 $x $y }
    }
    draw::rect metal3 3.0 43.2 143.0 $top
    draw::rect metal3 0 $st1 $br $st2

    # g from the bottom edge to the trunk's middle: metal3 and metal4 below the s strap,
    # metal4 alone across it, under 3 um wide (the s strap's metal4 gives way, its metal3
    # runs on); wide metal keeps 0.5 um apart
    set gx1 51.5
    set gx2 57.5
    set gc1 53.1
    set gc2 55.9
    draw::rect metal3 $gx1 0 $gx2 [expr {$st1 - 0.5}]
    draw::rect metal4 $gx1 0 $gx2 [expr {$st1 - 0.5}]
    draw::rect metal4 $gc1 [expr {$st1 - 1.0}] $gc2 [expr {$gt1 + 0.6}]
    for {set y 2.5} {$y < $st1 - 0.9} {set y [expr {$y + 2.0}]} {
        foreach x {52.0 53.5 55.5 57.0} { draw::via3 $x $y }
    }

    # metal4 doubles the s strap: 4.4 mA flows along it to the port
    draw::rect metal4 0 $st1 [expr {$gc1 - 0.5}] $st2
    draw::rect metal4 [expr {$gc2 + 0.5}] $st1 $br $st2
    set i 0
    foreach x $s1 {
        if {$i % 2 && ($x < $gc1 - 0.8 || $x > $gc2 + 0.8)} { draw::via3 $x [expr {($st1 + $st2) / 2.0}] }
        incr i
    }

    # dummy at the left end: one metal1 sheet ties its gates, sources and drains to vss
    set d1 7.3
    draw::nfet in_dummy_l $d1 [expr {$yc - 1.44}] 2 0.15 2 guard 0
    draw::rect metal1 $d1 [expr {$yc - 1.44}] [expr {$d1 + 1.25}] [expr {$yc + 1.44}]
    draw::rect metal1 0.5 [expr {$yc - 0.3}] $d1 [expr {$yc + 0.3}]
    draw::via1 1.0 $yc

    # Mc, one finger between two dummies, so that it is no edge finger: gate f, drain
    # icas, source on the s strap as Mb's is, so that it stays a copy of Mb; each dummy's
    # gate on its outer strip, the left one all on s, the right one from icas to vss
    set xc [expr {$xr + 2.45}]
    set sc [draw::nfet mir_mc $xc [expr {$yc - 1.44}] 2 0.15 3 guard 0]
    foreach x $sc net {s s icas vss} {
        draw::via1 $x $yc
        if {$net eq "s"} {
            draw::vbar metal2 $x $st1 $yc 0.32
            for {set y [expr {$st1 + 0.4}]} {$y < $st2 - 0.3} {set y [expr {$y + 0.5}]} { draw::via2 $x $y }
            continue
        }
        draw::vbar metal2 $x $t($net) $yc 0.32
        draw::via1 $x $t($net)
    }
    draw::rect metal3 $br $st1 [expr {[lindex $sc 1] + 0.5}] $st2
    foreach k {0 2} x [list [lindex $sc 0] [lindex $sc 3]] {
        set xg [expr {$xc + 0.385 + 0.48 * $k}]
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yc - 1.39}] [expr {$x + 0.115}] [expr {$yc - 0.9}]
        draw::rect metal1 [expr {min($x - 0.115, $xg - 0.145)}] [expr {$yc - 1.39}] [expr {max($x + 0.115, $xg + 0.145)}] [expr {$yc - 1.16}]
    }
    set xg [expr {$xc + 0.865}]
    set xv [expr {$xc + 2.1}]
    draw::rect metal1 [expr {$xg - 0.145}] [expr {$yc + 1.16}] $xv [expr {$yc + 1.39}]
    draw::via1 $xv [expr {$yc + 1.275}]
    draw::vbar metal2 $xv $t(f) [expr {$yc + 1.275}] 0.32
    draw::via1 $xv $t(f)

    # disable switches: Sb on ibias, Sf on f, Sg on g
    set gate_nets {}
    set xs [expr {$xc + 2.9}]
    foreach {name w net} {mir_sb 2 ibias mir_sf 1 f mir_sg 0.42 g} {
        set ss [draw::nfet $name $xs [expr {$yc - $w / 2.0 - 0.44}] $w 0.15 1 guard 0]
        lappend gate_nets [list $xs $w enb $t(enb)]
        foreach x $ss n [list vss $net] {
            draw::via1 $x $yc 0.26 0.26
            if {$n eq "g"} {
                draw::vbar metal2 $x [expr {$gt1 + 0.4}] $yc
                draw::via2 $x [expr {$gt1 + 0.4}]
                continue
            }
            draw::vbar metal2 $x $t($n) $yc
            draw::via1 $x $t($n)
        }
        set xs [expr {$xs + 1.97}]
    }

    # single-finger gates: pad on top, led right into the gap, then down
    foreach item $gate_nets {
        lassign $item xd w net yt
        set xg [expr {$xd + 0.365}]
        set xv [expr {$xd + 1.37}]
        set yp [expr {$yc + $w / 2.0 + 0.275}]
        draw::rect metal1 [expr {$xg - 0.145}] [expr {$yp - 0.115}] $xv [expr {$yp + 0.115}]
        set yq [expr {$yc - $w / 2.0 - 0.39}]
        draw::rect metal1 [expr {$xg - 0.145}] [expr {$yq - 0.13}] [expr {$xg + 0.145}] $yq
        draw::via1 $xv $yp
        draw::vbar metal2 $xv $yt $yp
        draw::via1 $xv $yt
    }

    # resistors, bottom band; heads at y 0.5 to 2.66 and 21.6 to 23.8
    set yb 0.5
    foreach {name x l} {mir_rf 42.0 19.1 mir_r1a 9.0 19.14 mir_r1b 11.5 19.14
        mir_r1c 14.0 19.14 mir_r1d 16.5 19.14 mir_r1e 19.0 19.14} {
        draw::device sky130_fd_pr__res_high_po_0p35 $name $x $yb l $l guard 0
    }
    draw::device sky130_fd_pr__res_high_po_0p69 mir_rlvl 22.0 13.4 l 6.2 guard 0

    # Rf's g end joins the g column
    draw::via1 42.175 23.1 0.6
    draw::vbar metal2 42.175 23.1 $t(ibias)
    draw::via1 42.175 $t(ibias)
    draw::via1 42.175 1.6 0.6
    draw::rect metal2 41.3 1.415 42.335 1.785
    draw::via2 41.5 1.6
    draw::rect metal3 40.5 1.3 $gx1 1.9

    # R1 in five segments, ibias at the first top, f at the last bottom
    draw::via1 9.175 23.1 0.6
    draw::vbar metal2 9.175 23.1 $t(ibias)
    draw::via1 9.175 $t(ibias)
    draw::rect metal1 9.05 0.6 11.8 1.5
    draw::rect metal1 11.55 22.9 14.3 23.7
    draw::rect metal1 14.05 0.6 16.8 1.5
    draw::rect metal1 16.55 22.9 19.3 23.7
    draw::via1 19.175 1.3 0.6
    draw::vbar metal2 19.175 1.3 $t(f)
    draw::via1 19.175 $t(f)

    # Rlvl: ibias at its top, nb at its bottom
    draw::via1 22.345 23.1 0.6
    draw::vbar metal2 22.345 23.1 $t(ibias)
    draw::via1 22.345 $t(ibias)
    draw::via1 22.345 14.1 0.6
    draw::rect metal2 22.2 13.9 24.3 14.3
    draw::vbar metal2 24.15 13.9 $t(nb)
    draw::via1 24.15 $t(nb)

    # Rhold beside Rlvl: ibias at its top, joined to Rlvl's top; nbg at its bottom, led
    # up to the nbg track and across to Chold's top plate
    draw::device sky130_fd_pr__res_high_po_0p69 mir_rhold 25.0 16.4 l 3.2 guard 0
    draw::rect metal1 22.2 22.9 25.69 23.7
    draw::via1 25.345 17.1 0.6
    draw::vbar metal2 25.345 17.1 $t(nbg)
    draw::via1 25.345 $t(nbg)

    # Chold, one 12 um unit below the resistors' top heads, 1.66 um from g's strip:
    # top plate (met4) nbg, led out above the plate to a via stack on the nbg column;
    # bottom plate (met3) up to the s strap
    draw::device sky130_fd_pr__cap_mim_m3_1 mir_chold 26.2 3.5 w 12 l 12
    draw::via2 25.345 19.5
    draw::via3 25.345 19.5
    draw::rect metal3 25.155 19.1 25.535 19.9
    draw::rect metal4 25.155 19.31 27.4 19.69
    draw::rect metal4 26.4 15.0 27.4 19.69
    draw::rect metal3 37.0 15.5 39.0 $st1

    # Cf: two 22.4 um units; bottom plates (met3) vss, top plates (met4) f.  With
    # nx 2 the generator puts its bounding box 25.46 um right of the drawn plates.
    draw::device sky130_fd_pr__cap_mim_m3_1 mir_cf 120.46 0.5 w 22.4 l 22.4 nx 2
    draw::rect metal3 119.2 0.5 120.5 23.3
    draw::rect metal4 106.0 22.6 107.0 24.2
    draw::rect metal4 131.5 22.6 132.5 24.2
    draw::rect metal4 106.0 23.6 132.5 24.2
    draw::rect metal4 125.7 23.6 126.3 25.2
    draw::via3 126.0 24.9
    draw::rect metal3 125.8 24.71 126.2 26.25
    draw::via2 126.0 26.0
    draw::vbar metal2 126.0 26.0 $t(f)
    draw::via1 126.0 $t(f)
    draw::rect metal3 93.3 1.9 95.2 2.7
    draw::via2 93.6 2.3
    draw::vbar metal2 93.6 2.3 $t(vss)
    draw::via1 93.6 $t(vss)

    # ibias, enb and icas down to the bottom edge
    foreach {net x} {ibias 60.3 enb 70.3 icas 80.3} {
        draw::rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $t($net)
        draw::via1 $x $t($net)
    }

    # ports
    set k 1
    foreach {net layer x1 y1 x2 y2} [list \
        x metal3 3.0 43.2 143.0 $top \
        g metal3 $gx1 0 $gx2 1.0 \
        s metal3 0 $st1 2.0 $st2 \
        ibias metal2 60.0 0 60.6 1.0 \
        icas metal2 80.0 0 80.6 1.0 \
        enb metal2 70.0 0 70.6 1.0 \
        vss metal2 0 0 2.0 $top] {
        draw::port $k $net $layer $x1 $y1 $x2 $y2
        incr k
    }
}

namespace eval cas {
    # row frame, relative to the generator's placement (w 2 l 0.3 topc 0 botc 1 guard 1)
    # cg_on, cg_hi, cg_lo, vss: the lines of cg_hi and cg_lo feed three
    # times the gate area of cg_on and are three times as wide
    variable gate_line_h {0.6 1.8 1.8 0.44}
    variable gate_space 0.3
    # x and vdd run over the diffusion and only out's stripes leave it, so
    # that no x stripe runs beside an out stripe outside the device
    variable sd_lines {x {0.825 1.725} vdd {1.875 2.775} out {3.8 4.8}}
}

# via1 on a met1 stripe 0.32 wide crossing a met2 line, 0.09 inside the line
proc cas::via1 {x line} {
    lassign $line y1 y2
    draw::via1 $x [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1 - 0.18}]
}

# via2 over a met2 line and a met3 strap, 0.15 inside the line and 0.1 inside the strap
proc cas::via2 {strap line} {
    lassign $strap x1 x2
    lassign $line y1 y2
    draw::via2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1 - 0.2}] [expr {$y2 - $y1 - 0.3}]
}

# met2 line to a met4 strap 1 um wide through a met3 pad
proc cas::stack23 {strap line} {
    lassign $strap x1 x2
    lassign $line y1 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    draw::rect metal3 $x1 [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
    draw::via2 $xc $yc [expr {$x2 - $x1 - 0.3}] [expr {$y2 - $y1 - 0.3}]
    draw::via3 $xc $yc [expr {$x2 - $x1 - 0.3}] 0.7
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
    variable gate_line_h
    variable gate_space
    variable sd_lines

    # one dummy at each end, then 77 pairs of fingers around a drain
    set pairs 77
    set nf [expr {2 * $pairs + 2}]
    set strips [draw::nfet cas_row$row $x0 $y0 2 0.3 $nf \
        m 1 topc 0 botc 1 guard 1 \
        viagl 100 viagr 100 viagt 0 viagb 0]
    # the ring's sides as far past the last strip as before the first
    set width [expr {[lindex $strips 0] + [lindex $strips end] - 2 * $x0}]

    # gate lines: cg_on, cg_hi, cg_lo, vss
    set gate_y {}
    set top [expr {$y0 - 0.5}]
    foreach height $gate_line_h {
        lappend gate_y [list [expr {$top - $height}] $top]
        set top [expr {$top - $height - $gate_space}]
    }
    foreach line [lrange $gate_y 0 2] {
        draw::rect metal2 [expr {$x0 + 0.5}] [lindex $line 0] $right [lindex $line 1]
    }
    set vss_line [lindex $gate_y 3]
    draw::rect metal2 0 [lindex $vss_line 0] [expr {$x0 + $width + 0.5}] [lindex $vss_line 1]

    # guard ring sides down to the vss line, the substrate ties
    foreach xr [list $x0 [expr {$x0 + $width}]] {
        draw::rect metal1 [expr {$xr - 0.16}] [lindex $vss_line 0] [expr {$xr + 0.16}] [expr {$y0 + 3.235}]
        via1 $xr $vss_line
    }

    # source and drain lines: x, vdd, out
    set sd_y [dict create]
    foreach {net offsets} $sd_lines {
        set line [lmap offset $offsets {expr {$y0 + $offset}}]
        dict set sd_y $net $line
        draw::rect metal2 [expr {$x0 + 0.3}] [lindex $line 0] [expr {$x0 + $width - 0.3}] [lindex $line 1]
    }

    # fingers: gate stubs down, contact stripes up
    set units [row_units $row $pairs]
    for {set k 0} {$k < $nf} {incr k} {
        if {$k == 0 || $k == $nf - 1} {
            set unit dummy
        } else {
            set unit [lindex $units [expr {($k - 1) / 2}]]
        }
        set xc [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        if {$unit eq "dummy"} {
            # gate tied to its source and drain (both x), so that lvs drops it
            draw::rect metal1 [expr {$xc - 0.2}] [expr {$y0 + 0.395}] [expr {$xc + 0.2}] [expr {$y0 + 1.0}]
            continue
        }
        switch -glob $unit {
            A  {set line [lindex $gate_y 0]}
            B* {set line [lindex $gate_y 1]}
            C* {set line [lindex $gate_y 2]}
        }
        draw::rect metal1 [expr {$xc - 0.16}] [lindex $line 0] [expr {$xc + 0.16}] [expr {$y0 + 0.625}]
        via1 $xc $line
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
        set xc [lindex $strips $i]
        draw::rect metal1 [expr {$xc - 0.115}] [expr {$y0 + 0.785}] [expr {$xc + 0.115}] [lindex $line 1]
        draw::rect metal1 [expr {$xc - 0.16}] [lindex $line 0] [expr {$xc + 0.16}] [lindex $line 1]
        via1 $xc $line
    }

    return [list $gate_y $sd_y $width]
}

proc draw_lna_core_cas {} {
    set width 146.0
    set x0 26.4
    set band_left 3.0
    set band_right 143.0
    set row_below [expr {0.5 + [tcl::mathop::+ {*}$cas::gate_line_h] + 3 * $cas::gate_space}]
    set row_above [lindex [dict get $cas::sd_lines out] 1]
    set y0 [expr {3.1 + $row_below}]
    set y1 [expr {$y0 + $row_above + 0.5 + $row_below}]
    set rows [list $y0 $y1]
    set top [expr {$y1 + $row_above + 0.5}]
    set vdd_band [list $top [expr {$top + 2.5}]]
    set out_band [list [expr {$top + 3.0}] [expr {$top + 6.0}]]
    set height [lindex $out_band 1]

    # vss strap and x strap
    draw::rect metal2 0 0 2.0 $height
    draw::rect metal3 $band_left 0 $band_right 3.0

    set frames {}
    foreach row {0 1} y0 $rows {
        lappend frames [cas::draw_row $row $x0 $y0 $width]
    }
    set row_width [lindex $frames 0 2]

    # top bands: vdd on met3, out on met4 above it
    draw::rect metal3 $band_left [lindex $vdd_band 0] $width [lindex $vdd_band 1]
    draw::rect metal4 $band_left [lindex $out_band 0] $band_right [lindex $out_band 1]

    # straps: x (met3) up from the bottom, vdd (met3) and out (met4) down from the top
    set x_top [lindex [dict get [lindex $frames 1 1] x] 1]
    set vdd_bottom [lindex [dict get [lindex $frames 0 1] vdd] 0]
    set out_bottom [lindex [dict get [lindex $frames 0 1] out] 0]
    for {set k 0} {$k < 8} {incr k} {
        set xb [expr {$x0 + 2.0 + $k * 11.5}]
        set xs [list $xb [expr {$xb + 1.0}]]
        set vs [list [expr {$xb + 3.5}] [expr {$xb + 4.5}]]
        set os [list [expr {$xb + 7.0}] [expr {$xb + 8.0}]]
        draw::rect metal3 [lindex $xs 0] 0 [lindex $xs 1] $x_top
        draw::rect metal3 [lindex $vs 0] $vdd_bottom [lindex $vs 1] [lindex $vdd_band 1]
        draw::rect metal4 [lindex $os 0] $out_bottom [lindex $os 1] [lindex $out_band 1]
        foreach frame $frames {
            set sd_y [lindex $frame 1]
            cas::via2 $xs [dict get $sd_y x]
            cas::via2 $vs [dict get $sd_y vdd]
            cas::stack23 $os [dict get $sd_y out]
        }
    }

    # cascode gate straps at the right, joining the two rows
    set xg [expr {$x0 + $row_width + 2.0}]
    for {set n 0} {$n < 3} {incr n} {
        set x1 [expr {$xg + $n * 0.8}]
        set x2 [expr {$x1 + 0.4}]
        set lo [lindex $frames 0 0 $n]
        set hi [lindex $frames 1 0 $n]
        draw::rect metal3 $x1 [lindex $lo 0] $x2 [lindex $hi 1]
        foreach line [list $lo $hi] {
            lassign $line y1 y2
            draw::via2 [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0}] 0.28 [expr {$y2 - $y1 - 0.16}]
        }
    }

    # ports
    set gates [lindex $frames 1 0]
    set ports [list \
        x metal3 [list $band_left 0 $band_right 3.0] \
        out metal4 [list $band_left [lindex $out_band 0] $band_right [lindex $out_band 1]] \
        vdd metal3 [list $band_left [lindex $vdd_band 0] $width [lindex $vdd_band 1]] \
        cg_on metal2 [list [expr {$width - 2.0}] [lindex $gates 0 0] $width [lindex $gates 0 1]] \
        cg_hi metal2 [list [expr {$width - 2.0}] [lindex $gates 1 0] $width [lindex $gates 1 1]] \
        cg_lo metal2 [list [expr {$width - 2.0}] [lindex $gates 2 0] $width [lindex $gates 2 1]] \
        vss metal2 [list 0 0 2.0 $height]]
    set index 1
    foreach {name layer area} $ports {
        draw::port $index $name $layer {*}$area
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

    draw::rect metal3 3.0 43.2 143.0 48.8
    draw::rect metal2 0 0 2.0 [expr {$cas_y + 31.78}]

    # the mirror's filter node, Mb's drain and Mb's gate (tracks at y 26.75, 27.75 and
    # 30.75 um) keep the names that signoff's flat netlist gives them, so that the
    # benches probe v(xdut.xcore.xmir_f) in either extraction
    foreach {name y} {xmir_f 26.75 xmir_nb 27.75 xmir_nbg 30.75} {
        draw::rect metal1 60.0 [expr {$y - 0.25}] 60.5 [expr {$y + 0.25}]
        draw::label $name metal1 60.0 [expr {$y - 0.25}] 60.5 [expr {$y + 0.25}]
    }

    # ports in lna_core's order, on metal of this cell over the blocks' own
    set k 1
    foreach {net layer x1 y1 x2 y2} [list \
        g metal3 51.5 0 57.5 1.0 \
        s metal3 0 32.0 2.0 35.3 \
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
        draw::rect $layer $x1 $y1 $x2 $y2
        draw::port $k $net $layer $x1 $y1 $x2 $y2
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
