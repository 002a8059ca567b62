# ------------------------------------------------------------------------------
# pair.tcl    readout_pair layout from the kit's generators
# ------------------------------------------------------------------------------

# paths relative to build/layout
set cell         readout_pair
set netlist_path ../netlist/readout_pair.spice

# shared netlist reader
source [file join [file dirname [file normalize [info script]]] .. tcl netlist.tcl]

# ------------------------------------------------------ floorplan spacings (um)

set spacing [dict create]
dict set spacing unit_gap  0.35   ;# diffusion edges of adjacent units
dict set spacing res_gap   0.60   ;# row to resistors
dict set spacing res_space 0.48   ;# kit spacing of resistor bodies
dict set spacing ring_row  0.40   ;# inner tap edge to row
dict set spacing ring_res  0.60   ;# inner tap edge to resistors
dict set spacing trackh    0.36   ;# metal2 track and bar height
dict set spacing s2_drop   0.70   ;# s2 detour below the last segment (turned)

# -------------------------------------------------------------- drawing helpers

# snap to the 5 nm grid
proc ongrid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# snapped length with um suffix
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

# via1 of 0.26 um square
proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# widen a net's x span
proc extend_span {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    return $spans
}

# top cell bbox in um
proc cell_bbox {} {
    select top cell
    set b [sky130::getbox]
    select clear
    return $b
}

# one kit device in a new cell
proc gen_cell {cellname device parameters} {
    cellname create $cellname
    load $cellname
    set p [dict merge [sky130::${device}_defaults] $parameters]
    set p [sky130::${device}_check $p]
    sky130::${device}_draw $p
    return [cell_bbox]
}

# ---------------------------------------------------------------- netlist sizes

proc read_sizes {netlist} {
    set devices [read_netlist $netlist]
    set mos [dict create]
    foreach n {XM1 XM2 XMD1 XMD2} {
        dict set mos $n [mos_size $devices $n]
    }

    # equal segment counts, even P
    set letters [dict create 1 {} 2 {}]
    foreach name [dict keys $devices] {
        if {[regexp {^XR([12])([A-Z])$} $name -> side letter]} {
            dict lappend letters $side [string tolower $letter]
        }
    }
    set r1 [lsort [dict get $letters 1]]
    set r2 [lsort [dict get $letters 2]]
    set count [llength $r1]
    if {$count == 0 || [llength $r2] == 0} {
        error "the netlist holds [llength $r1] XR1<letter> and [llength $r2] XR2<letter>\
            segments; R1 and R2 need one segment or more each"
    }
    if {[llength $r2] != $count} {
        error "R1 has $count segments (XR1[join $r1 {, XR1}]) and R2 has [llength $r2]\
            (XR2[join $r2 {, XR2}]); the stack needs as many of each"
    }
    if {$count % 2 != 0} {
        error "P = $count (segments a side) is odd, and an odd P cannot share a centroid\
            in one A B B A stack"
    }

    # A B B A per two segments a side
    set segments {}
    foreach {a b} $r1 {c d} $r2 {
        lappend segments [list XR1$a s1] [list XR2$c s2] [list XR2$d s2] [list XR1$b s1]
    }

    # one size, nets s1 or s2 to sm, body on vss
    set segsize {}
    foreach seg $segments {
        lassign $seg name snet
        set size [res_size $devices $name]
        if {$segsize eq {}} {
            set segsize $size
            set first $name
        } elseif {$size ne $segsize} {
            error "$name is [lindex $size 0] L=[lindex $size 2], $first is\
                [lindex $segsize 0] L=[lindex $segsize 2]; every segment needs one size"
        }
        lassign [dict get $devices [string toupper $name] nodes] n0 n1 body
        if {[lsort [list $n0 $n1]] ne [lsort [list $snet sm]] || $body ne "vss"} {
            error "$name lies on $n0 $n1 $body; it must join $snet and sm, with its body on vss"
        }
    }

    # even nf for two units
    foreach n {XM1 XM2} {
        set nf [lindex [dict get $mos $n] 3]
        if {$nf % 2 != 0} {error "$n has nf=$nf; the ABBA split needs an even nf"}
    }

    return [dict create mos $mos resistor $segsize segments $segments]
}

# --------------------------------------------------------------- transistor row

proc draw_row {floorplan} {
    set rules $sky130::ruleset
    set ctw  [expr {[dict get $rules contact_size] + 2 * [dict get $rules diff_surround]}]
    set g2pc [dict get $rules gate_to_polycont]

    lassign [dict get $floorplan mos XM1]  m1model m1w m1l m1nf
    lassign [dict get $floorplan mos XM2]  m2model m2w m2l m2nf
    lassign [dict get $floorplan mos XMD1] d1model d1w d1l d1nf
    lassign [dict get $floorplan mos XMD2] d2model d2w d2l d2nf

    # one generated cell per unit kind
    set gen [dict create]
    foreach {kind model w l nf} [list A  $m1model $m1w $m1l [expr {$m1nf / 2}] \
                                      B  $m2model $m2w $m2l [expr {$m2nf / 2}] \
                                      D1 $d1model $d1w $d1l $d1nf \
                                      D2 $d2model $d2w $d2l $d2nf] {
        set bb [gen_cell gen_$kind $model [list w $w l $l nf $nf m 1 guard 0 \
                     topc 1 botc 1 viasrc 100 viadrn 100 viagate 100]]
        set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]

        # The drawn width is nf gate pitches plus one contact column, so the pitch is
        # taken from it.
        set pitch [expr {($bw - $ctw) / $nf}]
        dict set gen $kind [dict create bbox $bb w $w l $l nf $nf pitch $pitch \
                                 pady [expr {$w / 2.0 + $g2pc}]]
    }

    # unit kind and drain side
    set slots {{D1 -} {A left} {B left} {B right} {A right} {D2 -}}

    # unit centres, middle gap at x = 0
    set unit_gap [dict get $floorplan unit_gap]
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

    # row extents
    set bbd1 [dict get $gen D1 bbox]
    set bbd2 [dict get $gen D2 bbox]
    set row_left  [expr {[lindex $xs 0] - ([lindex $bbd1 2] - [lindex $bbd1 0]) / 2.0}]
    set row_right [expr {[lindex $xs 5] + ([lindex $bbd2 2] - [lindex $bbd2 0]) / 2.0}]
    set row_top 0.0
    foreach kind {A B D1 D2} {
        set row_top [expr {max($row_top, [lindex [dict get $gen $kind bbox] 3])}]
    }

    # column x positions per unit
    set colnets {}
    foreach slot $slots x $xs {
        set nf    [dict get $gen [lindex $slot 0] nf]
        set pitch [dict get $gen [lindex $slot 0] pitch]
        set cols {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend cols [expr {$x + ($j - $nf / 2.0) * $pitch}]
        }
        lappend colnets $cols
    }

    foreach key {gen slots xs colnets row_left row_right row_top} {
        dict set floorplan $key [set $key]
    }
    return $floorplan
}

# -------------------------------------------------------------------- resistors

proc draw_resistors {floorplan} {
    lassign [dict get $floorplan resistor] rmodel rw rl
    set res_gap   [dict get $floorplan res_gap]
    set res_space [dict get $floorplan res_space]
    set ring_row  [dict get $floorplan ring_row]
    set ring_res  [dict get $floorplan ring_res]
    set row_left  [dict get $floorplan row_left]
    set row_right [dict get $floorplan row_right]
    set row_top   [dict get $floorplan row_top]

    # one generated cell for every segment
    set nseg [llength [dict get $floorplan segments]]
    set last [expr {$nseg - 1}]
    set bb [gen_cell gen_R $rmodel [list w $rw l $rl m 1 nx 1 guard 0]]
    set hl [lindex $bb 3]
    set rpitch [ongrid [expr {$rw + $res_space}]]

    # Upright, the centre line of XR1a is kept at least 1.04 um from the n+ diffusion for the
    # resistor implant's width and spacing (rpm.3, rpm.6, nsd.5a). Half of the 1.27 um implant
    # plus 0.525 um gives 1.16 um, so the floor is unsettled; it binds only on segments
    # narrower than 0.88 um.
    set up_off [expr {max($res_gap + $rw / 2.0, 1.04)}]

    # orientation of smaller ring area
    set area {}
    foreach mode {turned upright} {
        if {$mode eq "turned"} {
            set rx [expr {$res_gap + 2.0 * $hl}]
            set ry [expr {$last * $rpitch + $rw}]
        } else {
            set rx [expr {$up_off + $last * $rpitch + $rw / 2.0}]
            set ry [expr {2.0 * $hl}]
        }
        set ax [expr {$row_right - $row_left + $ring_row + $rx + $ring_res}]
        set ay [expr {max(2.0 * ($row_top + $ring_row), $ry + 2.0 * $ring_res)}]
        lappend area [expr {$ax * $ay}] $mode
    }
    set mode [lindex [lsort -real -stride 2 -index 0 $area] 1]

    # segment centres, stack order
    set xr {}
    set yr {}
    for {set k 0} {$k < $nseg} {incr k} {
        if {$mode eq "turned"} {
            lappend xr [ongrid [expr {$row_right + $res_gap + $hl}]]
            lappend yr [ongrid [expr {($last / 2.0 - $k) * $rpitch}]]
        } else {
            lappend xr [ongrid [expr {$row_right + $up_off + $k * $rpitch}]]
            lappend yr 0.0
        }
    }

    # stack extents, with the s2 detour when turned
    if {$mode eq "turned"} {
        set orient    90
        set res_top   [expr {[lindex $yr 0] + $rw / 2.0}]
        set drop      [expr {[dict get $floorplan s2_drop] + 0.13}]
        set res_bot   [expr {[lindex $yr end] - max($rw / 2.0, $drop)}]
        set res_right [expr {[lindex $xr 0] + $hl}]
    } else {
        set orient    0
        set res_top   $hl
        set res_bot   [expr {-$hl}]
        set res_right [expr {[lindex $xr end] + $rw / 2.0}]
    }
    puts "pair.tcl: $nseg resistor segments drawn $mode, pitch [format %.3f $rpitch] um"

    foreach key {hl mode orient xr yr res_top res_bot res_right} {
        dict set floorplan $key [set $key]
    }
    return $floorplan
}

# -------------------------------------------------------------------- placement

proc place_cells {floorplan cell} {
    # The generated cells are placed in the scratch cell gen_top and flattened into the
    # top cell, so the saved cell holds paint only and no instances.
    cellname create gen_top
    load gen_top
    box values 0 0 0 0
    foreach slot [dict get $floorplan slots] x [dict get $floorplan xs] {
        getcell gen_[lindex $slot 0] child 0 0 parent [um $x] 0um
    }
    set orient [dict get $floorplan orient]
    foreach x [dict get $floorplan xr] y [dict get $floorplan yr] {
        getcell gen_R $orient child 0 0 parent [um $x] [um $y]
    }
    flatten $cell
    load $cell
}

# ---------------------------------------------------------------------- routing

proc route_row {floorplan} {
    set gen     [dict get $floorplan gen]
    set slots   [dict get $floorplan slots]
    set colnets [dict get $floorplan colnets]
    set trackh  [dict get $floorplan trackh]

    # The track pitch is at most 0.8 um and shrinks with the unit width, so that the outer
    # tracks keep 0.14 um from the gate bars centred at w/2 + 0.275 um off the row axis.
    set wmin [expr {min([dict get $gen A w], [dict get $gen B w])}]
    set tpitch [expr {min(0.8, ($wmin / 2.0 - 0.225) / 1.5)}]
    if {$tpitch < 0.5} {
        error "unit width $wmin um leaves no room for four metal2 tracks"
    }

    # track centres, top to bottom
    set ty [dict create s1 [expr {1.5 * $tpitch}]  d1 [expr {0.5 * $tpitch}] \
                        d2 [expr {-0.5 * $tpitch}] s2 [expr {-1.5 * $tpitch}]]

    # column vias and gate contact rows
    set netof {A {d1 s1} B {d2 s2}}
    set xspan [dict create]
    foreach slot [lrange $slots 1 4] cols [lrange $colnets 1 4] {
        lassign $slot kind side
        lassign [dict get $netof $kind] dnet snet
        set nf    [dict get $gen $kind nf]
        set pitch [dict get $gen $kind pitch]
        set pady  [dict get $gen $kind pady]

        # drains on even columns from the drain side
        for {set j 0} {$j <= $nf} {incr j} {
            set k [expr {$side eq "left" ? $j : $nf - $j}]
            set net [expr {$k % 2 == 0 ? $dnet : $snet}]
            set cx [lindex $cols $j]
            via1 $cx [dict get $ty $net]
            set xspan [extend_span $xspan $net $cx]
        }

        # metal1 bars, top and bottom rows
        set g0 [expr {[lindex $cols 0] + $pitch / 2.0}]
        set g1 [expr {[lindex $cols end] - $pitch / 2.0}]
        foreach sy {1 -1} {
            rect metal1 [expr {$g0 - 0.18}] [expr {$sy * $pady - 0.13}] \
                        [expr {$g1 + 0.18}] [expr {$sy * $pady + 0.13}]
        }

        # gate vias, inp top and inn bottom
        set sy   [expr {$kind eq "A" ? 1 : -1}]
        set gnet [expr {$kind eq "A" ? "inp" : "inn"}]
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$g0 + $j * $pitch}]
            via1 $gx [expr {$sy * $pady}]
            set xspan [extend_span $xspan $gnet $gx]
        }
        dict set gen $kind gy_$gnet [expr {$sy * $pady}]
    }

    # metal2 drain and source tracks
    foreach net {s1 d1 d2 s2} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $ty $net]
        rect metal2 [expr {$lo - 0.13}] [expr {$y - $trackh / 2}] [expr {$hi + 0.13}] [expr {$y + $trackh / 2}]
    }

    # metal2 gate bars
    foreach net {inp inn} kind {A B} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $gen $kind gy_$net]
        rect metal2 [expr {$lo - 0.13}] [expr {$y - $trackh / 2}] [expr {$hi + 0.13}] [expr {$y + $trackh / 2}]
    }

    foreach key {gen ty xspan} {
        dict set floorplan $key [set $key]
    }
    return $floorplan
}

proc tie_dummies {floorplan} {
    # one metal1 plate per dummy
    set plates {}
    foreach idx {0 5} kind {D1 D2} {
        set cols [lindex [dict get $floorplan colnets] $idx]
        set pady [dict get $floorplan gen $kind pady]
        set px0 [expr {[lindex $cols 0] - 0.115}]
        set px1 [expr {[lindex $cols end] + 0.115}]
        rect metal1 $px0 [expr {-$pady - 0.13}] $px1 [expr {$pady + 0.13}]
        lappend plates [list $px0 [expr {-$pady - 0.13}] $px1 [expr {$pady + 0.13}]]
    }

    dict set floorplan plates $plates
    return $floorplan
}

proc route_resistors {floorplan} {
    set hl       [dict get $floorplan hl]
    set mode     [dict get $floorplan mode]
    set xspan    [dict get $floorplan xspan]
    set ty       [dict get $floorplan ty]
    set trackh   [dict get $floorplan trackh]
    set s2_drop  [dict get $floorplan s2_drop]
    set segments [dict get $floorplan segments]
    set xr       [dict get $floorplan xr]
    set yr       [dict get $floorplan yr]

    # The contact pads of the kit's resistor cell run from hl - 2.105 um to hl - 0.06 um
    # from the body centre. Via1 sits at dout on a pad's outer part or at din on its inner part.
    set dout [expr {$hl - 0.30}]
    set din  [expr {$hl - 1.805}]
    set pin  [expr {$hl - 2.105}]
    set pout [expr {$hl - 0.06}]

    # The s1 vias take the outer part of the pads and the s2 vias the inner part. Upright,
    # the s2 feeder then climbs over XR2a to its bus inside the s1 bus and crosses nothing.
    set vias [dict create s1 {} s2 {}]
    foreach seg $segments x $xr y $yr {
        set net [lindex $seg 1]
        set d [expr {$net eq "s1" ? $dout : $din}]
        if {$mode eq "turned"} {
            dict lappend vias $net [list [expr {$x - $d}] $y]
        } else {
            dict lappend vias $net [list $x $d]
        }
    }

    # feeder paths from the track ends
    foreach net {s1 s2} {
        lassign [dict get $xspan $net] lo hi
        set y [dict get $ty $net]
        lassign [lindex [dict get $vias $net] 0] vx vy
        if {$mode eq "turned" && $net eq "s2"} {
            # Turned, the s1 bus runs the whole stack height between the row and the s2 vias,
            # so s2 drops beside the row and passes below the last s1 via.
            set xd   [expr {[lindex $xr 0] - $dout - 0.50}]
            set ylow [expr {[lindex $yr end] - $s2_drop}]
            set path [list $xd $y $xd $ylow $vx $ylow $vx $vy]
        } else {
            set path [list $vx $y $vx $vy]
        }
        set px [lindex $path 0]
        rect metal2 $hi [expr {$y - $trackh / 2}] [expr {$px + 0.13}] [expr {$y + $trackh / 2}]
        foreach {ax ay} [lrange $path 0 end-2] {bx by} [lrange $path 2 end] {
            rect metal2 [expr {min($ax, $bx) - 0.13}] [expr {min($ay, $by) - 0.13}] \
                        [expr {max($ax, $bx) + 0.13}] [expr {max($ay, $by) + 0.13}]
        }
    }

    # s1 and s2 buses through their vias
    foreach net {s1 s2} {
        set xs {}
        set ys {}
        foreach via [dict get $vias $net] {
            lassign $via vx vy
            lappend xs $vx
            lappend ys $vy
            via1 $vx $vy
        }
        set xs [lsort -real $xs]
        set ys [lsort -real $ys]
        rect metal2 [expr {[lindex $xs 0] - 0.13}]   [expr {[lindex $ys 0] - 0.13}] \
                    [expr {[lindex $xs end] + 0.13}] [expr {[lindex $ys end] + 0.13}]
    }

    # sm metal1 across the other pads
    set x0 [lindex $xr 0]
    if {$mode eq "turned"} {
        rect metal1 [expr {$x0 + $pin}] [lindex $yr end] [expr {$x0 + $pout}] [lindex $yr 0]
    } else {
        rect metal1 $x0 [expr {-$pout}] [lindex $xr end] [expr {-$pin}]
    }
}

# ------------------------------------------------------------------- guard ring

proc draw_guard_ring {floorplan} {
    set ring_row  [dict get $floorplan ring_row]
    set ring_res  [dict get $floorplan ring_res]
    set row_left  [dict get $floorplan row_left]
    set row_top   [dict get $floorplan row_top]
    set res_right [dict get $floorplan res_right]
    set res_top   [dict get $floorplan res_top]
    set res_bot   [dict get $floorplan res_bot]

    # inner tap edges
    set gx0 [expr {$row_left - $ring_row}]
    set gx1 [expr {$res_right + $ring_res}]
    set gy1 [expr {max($row_top + $ring_row, $res_top + $ring_res)}]
    set gy0 [expr {min(-$row_top - $ring_row, $res_bot - $ring_res)}]

    # ring centre lines
    set tw  0.41
    set h   [expr {$tw / 2.0}]
    set cx0 [expr {$gx0 - $h}]
    set cx1 [expr {$gx1 + $h}]
    set cy0 [expr {$gy0 - $h}]
    set cy1 [expr {$gy1 + $h}]

    # psd, li, metal1, contacts per side
    foreach {ax0 ay0 ax1 ay1 dir} [list $cx0 $cy0 $cx1 $cy0 h  $cx0 $cy1 $cx1 $cy1 h \
                                        $cx0 $cy0 $cx0 $cy1 v  $cx1 $cy0 $cx1 $cy1 v] {
        rect psd    [expr {$ax0 - $h}] [expr {$ay0 - $h}] [expr {$ax1 + $h}] [expr {$ay1 + $h}]
        rect li     [expr {$ax0 - 0.085}] [expr {$ay0 - 0.085}] [expr {$ax1 + 0.085}] [expr {$ay1 + 0.085}]
        rect metal1 [expr {$ax0 - 0.145}] [expr {$ay0 - 0.145}] [expr {$ax1 + 0.145}] [expr {$ay1 + 0.145}]

        # contacts held 0.30 um back from the side's ends
        if {$dir eq "h"} {
            set contact [list [expr {$ax0 + 0.30}] [expr {$ay0 - 0.085}] [expr {$ax1 - 0.30}] [expr {$ay1 + 0.085}]]
        } else {
            set contact [list [expr {$ax0 - 0.085}] [expr {$ay0 + 0.30}] [expr {$ax1 + 0.085}] [expr {$ay1 - 0.30}]]
        }
        rect psc  {*}$contact
        rect mcon {*}$contact
    }

    # metal1 straps, dummy plates to ring
    foreach plate [dict get $floorplan plates] {
        lassign $plate px0 py0 px1 py1
        rect metal1 $px0 $py1 $px1 $cy1
        rect metal1 $px0 $cy0 $px1 $py0
    }
}

# ----------------------------------------------------------------------- labels

proc draw_labels {floorplan} {
    set gen   [dict get $floorplan gen]
    set ty    [dict get $floorplan ty]
    set xspan [dict get $floorplan xspan]

    # label points on metal
    set lab [dict create]
    foreach net {s1 d1 d2 s2} {
        lassign [dict get $xspan $net] lo hi
        dict set lab $net [list metal2 [expr {($lo + $hi) / 2.0}] [dict get $ty $net]]
    }
    foreach net {inp inn} kind {A B} {
        lassign [dict get $xspan $net] lo hi
        dict set lab $net [list metal2 [expr {($lo + $hi) / 2.0}] [dict get $gen $kind gy_$net]]
    }
    # The vss label sits on the left dummy's plate, so it stays when the ring is left out.
    lassign [lindex [dict get $floorplan plates] 0] px0 py0 px1 py1
    dict set lab vss [list metal1 [expr {($px0 + $px1) / 2.0}] 0.0]

    # ports in schematic order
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
}

# ------------------------------------------------------------------------- main

proc draw_pair {cell netlist} {
    # floorplan parts in paint order
    set floorplan [dict merge $::spacing [read_sizes $netlist]]
    set floorplan [draw_row $floorplan]
    set floorplan [draw_resistors $floorplan]
    place_cells $floorplan $cell
    set floorplan [route_row $floorplan]
    set floorplan [tie_dummies $floorplan]
    route_resistors $floorplan
    draw_guard_ring $floorplan
    draw_labels $floorplan

    puts "readout_pair bbox (um): [cell_bbox]"
    save $cell
}

if {[catch {draw_pair $cell $netlist_path} err]} {
    puts stderr "pair.tcl: $err"
    exit 1
}
quit -noprompt
