# pair.tcl: draws the cell readout_pair in Magic from the kit's device generators.
# Runs with cwd build/layout. Reads device sizes from ../netlist/readout_pair.spice.
# Writes readout_pair.mag (flat: the generated device cells are flattened into it).
#
# Floorplan (x to the right, y up, origin at the centre of the transistor row):
#   transistor row  D A B B A D   (A = XM1 unit, B = XM2 unit, D = dummy XMD1 / XMD2)
#   resistors       right of the row: four equal segments XR1a XR2a XR2b XR1b (A B B A) at one
#                   pitch, all in the same orientation, turned (stacked top to bottom) or upright
#                   (left to right), whichever gives the smaller area
#   p+ tap ring     around the row and the resistors, tied to vss
# Metal2 tracks over the row, from top to bottom: s1 d1 d2 s2.
# Metal2 gate bars: inp above the row (A units), inn below the row (B units).

set cell readout_pair
set netlist_path ../netlist/readout_pair.spice

# Netlist reading (read_netlist, mos_size, res_size) is shared with the sizer's runs.
source [file join [file dirname [file normalize [info script]]] .. tcl netlist.tcl]

# ---------------------------------------------------------------- drawing helpers

# Snaps a length in um to the 5 nm grid.
proc ongrid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# Snaps a length in um to the 5 nm grid and writes it with the um suffix.
proc um {v} {
    return [format "%.3fum" [ongrid $v]]
}

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 of 0.26 um x 0.26 um centred at (x, y), with the kit's metal1 and metal2 extensions.
proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# Widens the x span kept for a net in dict spans to include x.
proc extend_span {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    return $spans
}

# Bounding box of the loaded top cell in um.
proc cell_bbox {} {
    select top cell
    set b [sky130::getbox]
    select clear
    return $b
}

# Draws one device with its kit generator into a new cell; returns the cell's bbox in um.
proc gen_cell {cellname device parameters} {
    cellname create $cellname
    load $cellname
    set p [dict merge [sky130::${device}_defaults] $parameters]
    set p [sky130::${device}_check $p]
    sky130::${device}_draw $p
    return [cell_bbox]
}

# ---------------------------------------------------------------- main

proc draw_pair {cell netlist} {
    set rules $sky130::ruleset
    set ctw [expr {[dict get $rules contact_size] + 2 * [dict get $rules diff_surround]}]
    set g2pc [dict get $rules gate_to_polycont]

    set devices [read_netlist $netlist]
    lassign [mos_size $devices XM1] m1model m1w m1l m1nf
    lassign [mos_size $devices XM2] m2model m2w m2l m2nf
    lassign [mos_size $devices XMD1] d1model d1w d1l d1nf
    lassign [mos_size $devices XMD2] d2model d2w d2l d2nf
    # Resistor segments in stack order; R1 = XR1a + XR1b, R2 = XR2a + XR2b.
    set segs {XR1a XR2a XR2b XR1b}
    set segsize {}
    foreach n $segs {
        lappend segsize [res_size $devices $n]
    }
    lassign [lindex $segsize 0] rmodel rw rl
    foreach n $segs size $segsize {
        if {$size ne [lindex $segsize 0]} {
            error "$n is [lindex $size 0] L=[lindex $size 2], XR1a is $rmodel L=$rl;\
                the A B B A stack needs four equal segments"
        }
    }

    # Each pair device is split into two equal units of nf/2 fingers.
    foreach {n nf} [list XM1 $m1nf XM2 $m2nf] {
        if {$nf % 2 != 0} {error "$n has nf=$nf; the ABBA split needs an even nf"}
    }

    # Generated cells: one per unit kind.
    set gen [dict create]
    foreach {kind model w l nf} [list A $m1model $m1w $m1l [expr {$m1nf / 2}] \
                                      B $m2model $m2w $m2l [expr {$m2nf / 2}] \
                                      D1 $d1model $d1w $d1l $d1nf \
                                      D2 $d2model $d2w $d2l $d2nf] {
        set bb [gen_cell gen_$kind $model [list w $w l $l nf $nf m 1 guard 0 \
                     topc 1 botc 1 viasrc 100 viadrn 100 viagate 100]]
        set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
        # Gate pitch from the drawn width: nf * pitch + contact column width.
        set pitch [expr {($bw - $ctw) / $nf}]
        dict set gen $kind [dict create bbox $bb w $w l $l nf $nf pitch $pitch \
                                 pady [expr {$w / 2.0 + $g2pc}]]
    }
    # One generated cell serves all four segments.
    set bb [gen_cell gen_R $rmodel [list w $rw l $rl m 1 nx 1 guard 0]]
    set hl [lindex $bb 3]

    # Units along the row: kind and drain side (d on the left or right column).
    set slots {{D1 -} {A left} {B left} {B right} {A right} {D2 -}}
    set unit_gap 0.35
    # Row x positions: diffusion edges unit_gap apart, centred on the middle gap.
    set x 0.0
    set centres {}
    foreach slot $slots {
        set bb [dict get $gen [lindex $slot 0] bbox]
        set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
        lappend centres [expr {$x + $bw / 2.0}]
        set x [expr {$x + $bw + $unit_gap}]
    }
    set mid [expr {([lindex $centres 2] + [lindex $centres 3]) / 2.0}]
    set xs {}
    foreach c $centres {lappend xs [ongrid [expr {$c - $mid}]]}

    # Resistors right of the row, kit spacing 0.48 um between bodies, one pitch for all four.
    # Stack positions k = 0..3 hold XR1a XR2a XR2b XR1b. Two orientations:
    #   turned:  bodies along x, stacked from top (k = 0) to bottom, centred on y = 0;
    #            s1, s2 and sm at the left ends, r1 and r2 at the right ends;
    #   upright: bodies along y, side by side from left (k = 0) to right, centred on y = 0;
    #            s1, s2 and sm at the top ends, r1 and r2 at the bottom ends.
    # The one that gives the smaller area inside the ring is drawn.
    set res_gap 0.60
    set res_space 0.48
    set ring_row 0.40
    set ring_res 0.60
    set rpitch [ongrid [expr {$rw + $res_space}]]
    set bbd1 [dict get $gen D1 bbox]
    set bbd2 [dict get $gen D2 bbox]
    set row_left [expr {[lindex $xs 0] - ([lindex $bbd1 2] - [lindex $bbd1 0]) / 2.0}]
    set row_right [expr {[lindex $xs 5] + ([lindex $bbd2 2] - [lindex $bbd2 0]) / 2.0}]
    set row_top 0.0
    foreach kind {A B D1 D2} {
        set row_top [expr {max($row_top, [lindex [dict get $gen $kind bbox] 3])}]
    }
    # Upright: n+ diffusion to the centre line of XR1a at least 1.04 um, as the resistor
    # implant is at least 1.27 um wide and keeps 0.525 um from n+ diffusion (rpm.3, rpm.6, nsd.5a).
    set up_off [expr {max($res_gap + $rw / 2.0, 1.04)}]
    set area {}
    foreach mode {turned upright} {
        if {$mode eq "turned"} {
            set rx [expr {$res_gap + 2.0 * $hl}]
            set ry [expr {3.0 * $rpitch + $rw}]
        } else {
            set rx [expr {$up_off + 3.0 * $rpitch + $rw / 2.0}]
            set ry [expr {2.0 * $hl}]
        }
        set ax [expr {$row_right - $row_left + $ring_row + $rx + $ring_res}]
        set ay [expr {max(2.0 * ($row_top + $ring_row), $ry + 2.0 * $ring_res)}]
        lappend area [expr {$ax * $ay}] $mode
    }
    set mode [lindex [lsort -real -stride 2 -index 0 $area] 1]
    # Segment centres (xr, yr) in stack order.
    set xr {}
    set yr {}
    for {set k 0} {$k < 4} {incr k} {
        if {$mode eq "turned"} {
            lappend xr [ongrid [expr {$row_right + $res_gap + $hl}]]
            lappend yr [ongrid [expr {(1.5 - $k) * $rpitch}]]
        } else {
            lappend xr [ongrid [expr {$row_right + $up_off + $k * $rpitch}]]
            lappend yr 0.0
        }
    }
    if {$mode eq "turned"} {
        set orient 90
        set res_top [expr {[lindex $yr 0] + $rw / 2.0}]
        set res_bot [expr {[lindex $yr 3] - $rw / 2.0}]
        set res_right [expr {[lindex $xr 0] + $hl}]
    } else {
        set orient 0
        set res_top $hl
        set res_bot [expr {-$hl}]
        set res_right [expr {[lindex $xr 3] + $rw / 2.0}]
    }
    puts "pair.tcl: resistors drawn $mode, pitch $rpitch um"

    # Place the generated cells in a scratch cell, then flatten it into the top cell.
    cellname create gen_top
    load gen_top
    box values 0 0 0 0
    foreach slot $slots x $xs {
        getcell gen_[lindex $slot 0] child 0 0 parent [um $x] 0um
    }
    foreach x $xr y $yr {
        getcell gen_R $orient child 0 0 parent [um $x] [um $y]
    }
    flatten $cell
    load $cell

    # Column x positions of each unit.
    set colnets {}
    foreach slot $slots x $xs {
        lassign $slot kind side
        set u [dict get $gen $kind]
        set nf [dict get $u nf]
        set pitch [dict get $u pitch]
        set cols {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend cols [expr {$x + ($j - $nf / 2.0) * $pitch}]
        }
        lappend colnets $cols
    }

    # Metal2 tracks over the pair units.
    set wa [dict get $gen A w]
    set wb [dict get $gen B w]
    set wmin [expr {min($wa, $wb)}]
    # Pitch: at most 0.8 um; the outer tracks keep 0.14 um from the gate bars at w/2 + 0.275 um.
    set tpitch [expr {min(0.8, ($wmin / 2.0 - 0.225) / 1.5)}]
    if {$tpitch < 0.5} {
        error "unit width $wmin um leaves no room for four metal2 tracks"
    }
    set ty [dict create s1 [expr {1.5 * $tpitch}] d1 [expr {0.5 * $tpitch}] \
                        d2 [expr {-0.5 * $tpitch}] s2 [expr {-1.5 * $tpitch}]]
    set trackh 0.36

    # Vias from each pair column to its track; metal1 bar and vias on each gate contact row.
    set netof {A {d1 s1} B {d2 s2}}
    set xspan [dict create]
    foreach slot [lrange $slots 1 4] x [lrange $xs 1 4] cols [lrange $colnets 1 4] {
        lassign $slot kind side
        lassign [dict get $netof $kind] dnet snet
        set nf [dict get $gen $kind nf]
        for {set j 0} {$j <= $nf} {incr j} {
            # Drain on even columns counted from the drain side.
            set k [expr {$side eq "left" ? $j : $nf - $j}]
            set net [expr {$k % 2 == 0 ? $dnet : $snet}]
            set cx [lindex $cols $j]
            via1 $cx [dict get $ty $net]
            set xspan [extend_span $xspan $net $cx]
        }
        # Gate contact rows: metal1 bar across the fingers' contacts, top and bottom.
        set pady [dict get $gen $kind pady]
        set g0 [expr {[lindex $cols 0] + [dict get $gen $kind pitch] / 2.0}]
        set g1 [expr {[lindex $cols end] - [dict get $gen $kind pitch] / 2.0}]
        foreach sy {1 -1} {
            rect metal1 [expr {$g0 - 0.18}] [expr {$sy * $pady - 0.13}] \
                        [expr {$g1 + 0.18}] [expr {$sy * $pady + 0.13}]
        }
        # Vias to the gate bar: inp on top for A, inn at the bottom for B.
        set sy [expr {$kind eq "A" ? 1 : -1}]
        set gnet [expr {$kind eq "A" ? "inp" : "inn"}]
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$g0 + $j * [dict get $gen $kind pitch]}]
            via1 $gx [expr {$sy * $pady}]
            set xspan [extend_span $xspan $gnet $gx]
        }
        dict set gen $kind gy_$gnet [expr {$sy * $pady}]
    }

    # Metal2 drain and source tracks over the row.
    foreach net {s1 d1 d2 s2} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $ty $net]
        rect metal2 [expr {$lo - 0.13}] [expr {$y - $trackh / 2}] [expr {$hi + 0.13}] [expr {$y + $trackh / 2}]
    }
    # Metal2 gate bars.
    foreach net {inp inn} kind {A B} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $gen $kind gy_$net]
        rect metal2 [expr {$lo - 0.13}] [expr {$y - $trackh / 2}] [expr {$hi + 0.13}] [expr {$y + $trackh / 2}]
    }

    # Dummies: one metal1 plate over columns and gate contacts ties gate, source and drain.
    set plates {}
    foreach idx {0 5} kind {D1 D2} {
        set x [lindex $xs $idx]
        set cols [lindex $colnets $idx]
        set pady [dict get $gen $kind pady]
        set px0 [expr {[lindex $cols 0] - 0.115}]
        set px1 [expr {[lindex $cols end] + 0.115}]
        rect metal1 $px0 [expr {-$pady - 0.13}] $px1 [expr {$pady + 0.13}]
        lappend plates [list $px0 [expr {-$pady - 0.13}] $px1 [expr {$pady + 0.13}]]
    }

    # Resistor terminals. Contact pad of each end: from hl - 2.105 um to hl - 0.06 um from the
    # body centre along the body. Via1 sits at dout (outer part of the pad) or din (inner part).
    #   s1: track to the s end of XR1a (k = 0)    r1: r end of XR1a (k = 0) to r end of XR1b (k = 3)
    #   s2: track to the s end of XR2b (k = 2)    r2: r end of XR2a (k = 1) to r end of XR2b (k = 2)
    #   sm: s end of XR2a (k = 1) to s end of XR1b (k = 3)
    # s1, s2, sm and r1 run on metal2; r2 is metal1 across the gap between its two pads.
    set dout [expr {$hl - 0.30}]
    set din [expr {$hl - 1.805}]
    set pin [expr {$hl - 2.105}]
    set pout [expr {$hl - 0.06}]
    lassign $xr x0 x1 x2 x3
    lassign $yr y0 y1 y2 y3
    if {$mode eq "turned"} {
        # s end on the left: s1 and s2 vias at the outer part, sm vias at the inner part.
        set sx [expr {$x0 - $dout}]
        set smx [expr {$x0 - $din}]
        set svia [dict create s1 [list $sx $y0] s2 [list $sx $y2]]
        set smvia [list $smx $y1 $smx $y3]
        set r1via [list [expr {$x0 + $dout}] $y0 [expr {$x0 + $dout}] $y3]
        set r2pad [list [expr {$x0 + $pin}] $y2 [expr {$x0 + $pout}] $y1]
    } else {
        # s end on top: s1 and s2 vias at the inner part, sm vias at the outer part.
        set svia [dict create s1 [list $x0 $din] s2 [list $x2 $din]]
        set smvia [list $x1 $dout $x3 $dout]
        set r1via [list $x0 [expr {-$dout}] $x3 [expr {-$dout}]]
        set r2pad [list $x1 [expr {-$pout}] $x2 [expr {-$pin}]]
    }
    # s1 and s2: metal2 from the end of the track along x, then along y to the via.
    foreach net {s1 s2} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $ty $net]
        lassign [dict get $svia $net] vx vy
        rect metal2 $hi [expr {$y - $trackh / 2}] [expr {$vx + 0.13}] [expr {$y + $trackh / 2}]
        rect metal2 [expr {$vx - 0.13}] $y [expr {$vx + 0.13}] $vy
        via1 $vx $vy
    }
    # sm and r1: straight metal2 between two vias.
    foreach vias [list $smvia $r1via] {
        lassign $vias ax ay bx by
        rect metal2 [expr {min($ax, $bx) - 0.13}] [expr {min($ay, $by) - 0.13}] \
                    [expr {max($ax, $bx) + 0.13}] [expr {max($ay, $by) + 0.13}]
        via1 $ax $ay
        via1 $bx $by
    }
    # r2: metal1 over both pads and the gap between them.
    rect metal1 {*}$r2pad

    # --- guard ring begin ---
    # Closed ring of p+ substrate tap (psd) with contacts, li, mcon and metal1, tied to vss.
    # Inner tap edge: 0.40 um from the row, 0.60 um from the resistors.
    set gx0 [expr {$row_left - $ring_row}]
    set gx1 [expr {$res_right + $ring_res}]
    set gy1 [expr {max($row_top + $ring_row, $res_top + $ring_res)}]
    set gy0 [expr {min(-$row_top - $ring_row, $res_bot - $ring_res)}]
    set tw 0.41
    set h [expr {$tw / 2.0}]
    # Ring centre lines.
    set cx0 [expr {$gx0 - $h}]
    set cx1 [expr {$gx1 + $h}]
    set cy0 [expr {$gy0 - $h}]
    set cy1 [expr {$gy1 + $h}]
    foreach {ax0 ay0 ax1 ay1 dir} [list $cx0 $cy0 $cx1 $cy0 h  $cx0 $cy1 $cx1 $cy1 h \
                                        $cx0 $cy0 $cx0 $cy1 v  $cx1 $cy0 $cx1 $cy1 v] {
        if {$dir eq "h"} {
            rect psd [expr {$ax0 - $h}] [expr {$ay0 - $h}] [expr {$ax1 + $h}] [expr {$ay1 + $h}]
            rect li [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
            rect metal1 [expr {$ax0 - 0.145}] [expr {$ay0 - 0.145}] [expr {$ax1 + 0.145}] [expr {$ay1 + 0.145}]
            rect psc [expr {$ax0 + 0.30}] [expr {$ay0 - 0.085}] [expr {$ax1 - 0.30}] [expr {$ay1 + 0.085}]
            rect mcon [expr {$ax0 + 0.30}] [expr {$ay0 - 0.085}] [expr {$ax1 - 0.30}] [expr {$ay1 + 0.085}]
        } else {
            rect psd [expr {$ax0 - $h}] [expr {$ay0 - $h}] [expr {$ax1 + $h}] [expr {$ay1 + $h}]
            rect li [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
            rect metal1 [expr {$ax0 - 0.145}] [expr {$ay0 - 0.145}] [expr {$ax1 + 0.145}] [expr {$ay1 + 0.145}]
            rect psc [expr {$ax0 - 0.085}] [expr {$ay0 + 0.30}] [expr {$ax1 + 0.085}] [expr {$ay1 - 0.30}]
            rect mcon [expr {$ax0 - 0.085}] [expr {$ay0 + 0.30}] [expr {$ax1 + 0.085}] [expr {$ay1 - 0.30}]
        }
    }
    # Metal1 straps from each dummy plate to the top and bottom of the ring.
    foreach plate $plates {
        lassign $plate px0 py0 px1 py1
        rect metal1 $px0 $py1 $px1 $cy1
        rect metal1 $px0 $cy0 $px1 $py0
    }
    # --- guard ring end ---

    # Port labels on metal, in the schematic's port order.
    set lab [dict create]
    foreach net {s1 d1 d2 s2} {
        lassign [dict get $xspan $net] lo hi
        dict set lab $net [list metal2 [expr {($lo + $hi) / 2.0}] [dict get $ty $net]]
    }
    foreach net {inp inn} kind {A B} {
        lassign [dict get $xspan $net] lo hi
        dict set lab $net [list metal2 [expr {($lo + $hi) / 2.0}] [dict get $gen $kind gy_$net]]
    }
    lassign [lindex $plates 0] px0 py0 px1 py1
    dict set lab vss [list metal1 [expr {($px0 + $px1) / 2.0}] 0.0]
    set index 1
    foreach net {inp inn d1 d2 s1 s2 vss} {
        lassign [dict get $lab $net] layer x y
        setbox [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
        label $net c $layer
        port make $index
        if {$net in {inp inn}} {
            port class input
            port use signal
        } elseif {$net eq "vss"} {
            port class inout
            port use ground
        } else {
            port class inout
            port use signal
        }
        incr index
    }

    select top cell
    set bb [sky130::getbox]
    select clear
    puts "readout_pair bbox (um): $bb"
    save $cell
}

if {[catch {draw_pair $cell $netlist_path} err]} {
    puts stderr "pair.tcl: $err"
    exit 1
}
quit -noprompt
