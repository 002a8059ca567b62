# ------------------------------------------------------------------------------
# tables.tcl    runs the table decks and writes the device CSV files
# ------------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval tables {
    variable here [file dirname [file normalize [info script]]]

    # start-up lines of every ngspice run, the same as signoff's
    variable spiceinit {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
        set norefvalue
        set numdgt=10
    }

    # grid, dc columns on every point, small-signal columns on the sub-grid only
    variable columns {
        w[m] l[m] temp[C] vsb[V] vds[V] vgs[V]
        id/w[A/m] gm/id[1/V] gm/gds[1] vth[V] vdsat[V]
        ft[Hz] cgg/w[F/m] cdd/w[F/m]
        cdg/w[F/m] csg/w[F/m] cgd/w[F/m] csd/w[F/m] cgs/w[F/m] cds/w[F/m] css/w[F/m]
        gamma[1] flicker_1k/w[A2/Hz/m] flicker_1M/w[A2/Hz/m]
    }
}

# ---------------------------------------------------------------- ngspice run

proc tables::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc tables::write_spiceinit {dir} {
    variable spiceinit
    set lines {}
    foreach line [split [string trim $spiceinit] \n] { lappend lines [string trim $line] }
    write_file [file join $dir .spiceinit] "[join $lines \n]\n"
}

# Runs DECK in folder DIR, one thread, with the kit's start-up settings; returns the log.
proc tables::ngspice {dir deck} {
    file mkdir $dir
    write_spiceinit $dir
    write_file [file join $dir deck.sp] $deck
    set env_before [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
    set failed [catch {exec sh -c "cd '[file normalize $dir]' && exec ngspice -b deck.sp > ngspice.log 2>&1"} message]
    if {[llength $env_before]} { set ::env(SPICE_USERINIT_DIR) [lindex $env_before 1] } else { unset ::env(SPICE_USERINIT_DIR) }
    set log [file join $dir ngspice.log]
    set text ""
    if {[file readable $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    if {$failed} { error "ngspice failed in $dir: $message" }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\y} $line]} { error "$log:$number: $line" }
    }
    if {![string match "*tables deck done*" $text]} { error "$log: the deck did not run to its end" }
    return $text
}

# ---------------------------------------------------------------- raw files

# Sections of an ngspice binary raw file, each as {names points values}; a complex
# section holds a real and an imaginary part for each value.
proc tables::read_raw {path} {
    if {![file readable $path]} { error "no raw file $path" }
    set f [open $path rb]
    set bytes [read $f]
    close $f
    set f [open $path r]
    fconfigure $f -encoding iso8859-1 -translation lf
    set text [read $f]
    close $f
    set sections {}
    set pos 0
    set names {}
    set listed ""
    while {[set mark [string first "Binary:\n" $text $pos]] >= 0} {
        set head [string range $text $pos $mark]
        if {![regexp {No\. Variables: (\d+)} $head -> count] || ![regexp {No\. Points: (\d+)} $head -> points]} {
            error "$path: section at byte $pos has no variable or point count"
        }
        # the variable list is parsed again only where its text differs from the last one
        set variables [string range $head [string first "Variables:\n" $head] end]
        if {$variables ne $listed} {
            set names {}
            foreach {- index name type} [regexp -all -inline -line {^\t(\d+)\t(\S+)\t(\S+)} $variables] {
                lappend names $name
            }
            if {[llength $names] != $count} { error "$path: section at byte $pos names [llength $names] of $count variables" }
            set listed $variables
        }
        set start [expr {$mark + 8}]
        set size [expr {$count * $points * ([string match "*Flags: complex*" $head] ? 2 : 1)}]
        if {$start + 8 * $size > [string length $bytes]} { error "$path: section at byte $pos is cut short" }
        binary scan $bytes @${start}q$size values
        lappend sections [list $names $points $values]
        set pos [expr {$start + 8 * $size}]
    }
    if {[llength $sections] == 0} { error "$path: no section" }
    return $sections
}

# The raw file wraps some names in v() or i() after their type.
proc tables::index_of {names name path} {
    foreach form [list $name v($name) i($name)] {
        set k [lsearch -exact $names $form]
        if {$k >= 0} { return $k }
    }
    error "$path: no vector $name"
}

# ---------------------------------------------------------------- device rows

# dc sweeps in loop order: temperature, VSB, VDS
proc tables::dc_points {vdd} {
    set points {}
    foreach t $decks::temps {
        foreach vb $decks::vsb_grid {
            foreach vd [decks::vds_grid $vdd] { lappend points [list $t $vb $vd] }
        }
    }
    return $points
}

proc tables::noise_points {vdd start} {
    set points {}
    set vgs [decks::from_start [decks::noise_vgs $vdd] $start]
    foreach t $decks::temps {
        foreach vb $decks::noise_vsb {
            foreach vd [decks::noise_vds $vdd] {
                foreach vg $vgs { lappend points [list $t $vb $vd $vg] }
            }
        }
    }
    return $points
}

# small-signal cells of every instance of a device, keyed by instance and grid point:
# ft and the capacitances from the two .ac runs, gamma and flicker from the .noise run.
# Cxy is dQx/dVy, the current into terminal x over j omega with terminal y driven; cgg and
# cdd are kept as magnitudes, the other seven carry their sign.
proc tables::small_signal_cells {noise_path ac_path vdd device} {
    set noise [read_raw $noise_path]
    set ac [read_raw $ac_path]
    set points [noise_points $vdd [dict get [decks::device $device] start]]
    if {[llength $noise] != [llength $points]} {
        error "$noise_path: [llength $noise] noise runs, [llength $points] expected"
    }
    if {[llength $ac] != 2 * [llength $points]} {
        error "$ac_path: [llength $ac] ac runs, [expr {2 * [llength $points]}] expected"
    }
    set sign [dict get [decks::device $device] sign]
    set cells [dict create]
    set omega [expr {2 * acos(-1) * $decks::ac_freq}]
    lassign [lindex $noise 0] names
    lassign [lindex $ac 0] ac_names
    set where {}
    foreach inst [decks::instances $device] {
        set model [dict get $inst model]
        set name [dict get $inst name]
        lappend where $name [expr {[dict get $inst w] * 1e-6}] \
            [index_of $names onoise.$model $noise_path] \
            [index_of $names onoise.$model.id $noise_path] \
            [index_of $names onoise.$model.1overf $noise_path] \
            [index_of $names @$model\[gm\] $noise_path] \
            [list [index_of $ac_names i(vg$name) $ac_path] \
                  [index_of $ac_names i(v$name) $ac_path] \
                  [index_of $ac_names i(vs$name) $ac_path]]
    }
    set k 0
    foreach section $noise point $points {
        lassign $section names count values
        if {$count != 2} { error "$noise_path: a noise run has $count frequencies, 2 expected" }
        lassign [lindex $ac [expr {2 * $k}]] - - gate_run
        lassign [lindex $ac [expr {2 * $k + 1}]] pair_names count pair_run
        if {$count != 3} { error "$ac_path: a drain and source run has $count frequencies, 3 expected" }
        set vectors [llength $pair_names]
        incr k
        lassign $point t vb vd vg
        set kt4 [expr {4 * $decks::boltzmann * ($t + 273.15)}]
        set stride [llength $names]
        foreach {name w total channel flicker gm sensed} $where {
            set total_1m   [lindex $values [expr {$stride + $total}]]
            set channel_1m [lindex $values [expr {$stride + $channel}]]
            set flicker_1k [lindex $values $flicker]
            set flicker_1m [lindex $values [expr {$stride + $flicker}]]
            set g          [expr {abs([lindex $values $gm])}]
            # imaginary parts of the sensed currents (each value a real and an imaginary double);
            # the pfet's terminals are driven through the -1 VCVS, so its sign turns them back
            # drain driven by 1 and source by j: i = (Gxd - w Cxs) + j (w Cxd + Gxs) at w and 2w
            set c [dict create]
            foreach into {g d s} index $sensed {
                dict set c ${into}g [expr {$sign * [lindex $gate_run [expr {2 * $index + 1}]] / $omega}]
                set low  [lrange $pair_run [expr {2 * $index}] [expr {2 * $index + 1}]]
                set high [lrange $pair_run [expr {2 * (2 * $vectors + $index)}] [expr {2 * (2 * $vectors + $index) + 1}]]
                dict set c ${into}d [expr {$sign * ([lindex $high 1] - [lindex $low 1]) / $omega}]
                dict set c ${into}s [expr {-$sign * ([lindex $high 0] - [lindex $low 0]) / $omega}]
            }
            set cgg [expr {abs([dict get $c gg])}]
            set small [format %.6g,%.6g,%.6g [expr {$g / (2 * acos(-1) * $cgg)}] [expr {$cgg / $w}] \
                           [expr {abs([dict get $c dd]) / $w}]]
            foreach pair {dg sg gd sd gs ds ss} { append small [format ,%.6g [expr {[dict get $c $pair] / $w}]] }
            check_finite $small "$ac_path: $name at $t C, VSB $vb V, VDS $vd V, VGS $vg V"
            # ngspice gives NaN for some channel noise points and leaves them out of the total,
            # so such a cell stays empty rather than read low.
            set gamma ""
            if {[finite $channel_1m] && [finite $total_1m] && $g > 0} {
                set gamma [format %.6g [expr {($total_1m ** 2 - $flicker_1m ** 2) / ($kt4 * $g)}]]
            }
            set low ""
            set high ""
            if {[finite $flicker_1k] && [finite $flicker_1m]} {
                set low  [format %.6g [expr {$flicker_1k ** 2 / $w}]]
                set high [format %.6g [expr {$flicker_1m ** 2 / $w}]]
            }
            dict set cells $name "$t $vb $vd $vg" $small,$gamma,$low,$high
        }
    }
    return $cells
}

# %g writes NaN and Inf as nan and inf, which no table may hold
proc tables::check_finite {text where} {
    if {[regexp -nocase -line {^.*(nan|inf).*$} $text line]} {
        error "$where: ngspice gave no finite figure in '$line'"
    }
}

# CSV rows of every instance of a device from the dc sweeps and the small-signal cells
proc tables::device_rows {path vdd small device} {
    variable columns
    set empty [string repeat , [expr {[llength $columns] - [lsearch -glob $columns ft*]}]]
    set sections [read_raw $path]
    set points [dc_points $vdd]
    if {[llength $sections] != [llength $points]} {
        error "$path: [llength $sections] dc sweeps, [llength $points] expected"
    }
    set vgs_grid [decks::from_start [decks::vgs_grid $vdd] [dict get [decks::device $device] start]]
    set on_noise_vgs {}
    foreach vg $vgs_grid { lappend on_noise_vgs [expr {$vg in [decks::noise_vgs $vdd]}] }

    lassign [lindex $sections 0] names
    set sweep [index_of $names v-sweep $path]
    set node_d [index_of $names v(d) $path]
    set node_sb [index_of $names v(sb) $path]
    # each instance's five vectors by index, id gm gds vth vdsat
    set where {}
    foreach inst [decks::instances $device] {
        set model [dict get $inst model]
        set at {}
        foreach p {id gm gds vth vdsat} { lappend at [index_of $names @$model\[$p\] $path] }
        lappend where $inst $at
    }

    set rows [dict create]
    foreach section $sections point $points {
        lassign $section names count values
        lassign $point t vb vd
        if {$count != [llength $vgs_grid]} { error "$path: a dc sweep has $count points, [llength $vgs_grid] expected" }
        set stride [llength $names]
        set first [lindex $values $sweep]
        set last [lindex $values [expr {($count - 1) * $stride + $sweep}]]
        if {abs([lindex $values $node_d] - $vd) > 1e-9 || abs([lindex $values $node_sb] - $vb) > 1e-9
            || abs($first - [lindex $vgs_grid 0]) > 1e-9 || abs($last - [lindex $vgs_grid end]) > 1e-9} {
            error "$path: dc sweep at $t C, VSB $vb V, VDS $vd V found at VDS [lindex $values $node_d] V,\
                VSB [lindex $values $node_sb] V, VGS $first to $last V"
        }
        set noisy [expr {$vb in $decks::noise_vsb && $vd in [decks::noise_vds $vdd]}]
        foreach {inst at} $where {
            set name [dict get $inst name]
            # BSIM4 gives vth and vdsat in the device's own senses, so the native keeps its
            # negative threshold and the pfet's read as magnitudes.
            lassign $at iid igm igds ivth ivdsat
            set w [expr {[dict get $inst w] * 1e-6}]
            set head "[dict get $inst w]e-6,[dict get $inst l]e-6,$t,$vb,$vd"
            set text ""
            for {set p 0} {$p < $count} {incr p} {
                set vg [lindex $vgs_grid $p]
                set base [expr {$p * $stride}]
                set id  [expr {abs([lindex $values [expr {$base + $iid}]])}]
                set gm  [lindex $values [expr {$base + $igm}]]
                set gds [lindex $values [expr {$base + $igds}]]
                append text [format "%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g" $head $vg \
                    [expr {$id / $w}] [expr {$gm / $id}] [expr {$gm / $gds}] \
                    [lindex $values [expr {$base + $ivth}]] [lindex $values [expr {$base + $ivdsat}]]]
                if {$noisy && [lindex $on_noise_vgs $p]} {
                    set key "$t $vb $vd $vg"
                    if {![dict exists $small $name $key]} { error "$path: no small-signal cells of $name at $key" }
                    append text ,[dict get $small $name $key] \n
                } else {
                    append text $empty\n
                }
            }
            check_finite $text "$path: $name at $t C, VSB $vb V, VDS $vd V"
            dict lappend rows $name [list $t $vb $vd $text]
        }
    }
    return $rows
}

# ---------------------------------------------------------------- corner

proc tables::command_line {corner part out} {
    return "tclsh tcl/sizer.tcl tables --corner $corner --part $part --out $out"
}

# Runs one part of a corner in OUT/run/CORNER/PART: a device writes OUT/DEVICE/CORNER.csv,
# the passives OUT/res_xhigh_po, OUT/cap_mim_m3_1 and OUT/junctions PROCESS.csv.
proc tables::run_part {corner part out} {
    variable columns
    lassign [decks::parse_corner $corner] process vdd
    if {$part ni [decks::parts $corner]} {
        error "unknown part '$part' of corner $corner (known: [join [decks::parts $corner] {, }])"
    }
    set run [file join $out run $corner $part]
    file delete -force $run
    if {$part eq "passives"} {
        set text [ngspice $run [decks::passive_deck $process]]
        return [passive_files $text [file join $run ngspice.log] $corner $process $out]
    }

    set device $part
    set spans [decks::table_bins $device]
    ngspice $run [decks::device_deck $process $vdd $device]
    set small [small_signal_cells [file join $run noise.raw] [file join $run ac.raw] $vdd $device]
    set rows [device_rows [file join $run dc.raw] $vdd $small $device]
    # the raw files hold up to 100 MB a run and are read once
    file delete [file join $run dc.raw] [file join $run noise.raw] [file join $run ac.raw]

    set dir [file join $out $device]
    file mkdir $dir
    set path [file join $dir $corner.csv]
    set f [open $path.part w]
    puts $f "# generated by tcl/tables.tcl: [command_line $corner $part $out]"
    set bins [lmap span $spans { format {%g to %g} {*}$span }]
    puts $f "# sky130_fd_pr__$device at $corner: process $process, VDD $vdd V,\
        res and cap [decks::pairing $process], one finger (nf 1) of each width, widths\
        [join [dict get [decks::device $device] widths] {, }] um in the kit's width bins [join $bins {, }] um\
        of [decks::fet_models]; pfet values are magnitudes (VSG, VSD, VBS, |ID|, |VTH|, |VDSAT|)"
    puts $f [join $columns ,]
    # width, length, then temperature, VSB, VDS ascending: the sweeps' own order
    foreach inst [decks::instances $device] {
        foreach block [dict get $rows [dict get $inst name]] {
            puts -nonewline $f [lindex $block 3]
        }
    }
    close $f
    file rename -force $path.part $path
    return [list $path]
}

# ---------------------------------------------------------------- passives and junctions

# a finite number (Tcl reads NaN and Inf as doubles)
proc tables::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# fields of the log's lines that start with KIND: a width label such as 1p41, then numbers
proc tables::result_lines {text log kind fields} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "$kind *" $line]} { continue }
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != $fields + 1} { error "$log: garbled line '$line'" }
        foreach value [lrange $cells 1 end] {
            if {![finite $value] && ![regexp {^\d+p\d+$} $value]} {
                error "$log: '$value' is no number in '$line'"
            }
        }
        lappend found [lrange $cells 1 end]
    }
    if {[llength $found] == 0} { error "$log: no '$kind' line" }
    return $found
}

proc tables::open_csv {out folder process corner what} {
    set dir [file join $out $folder]
    file mkdir $dir
    set path [file join $dir $process.csv]
    set f [open $path.part w]
    puts $f "# generated by tcl/tables.tcl: [command_line $corner passives $out]"
    puts $f "# $what at $process, res and cap [decks::pairing $process]"
    return [list $f $path]
}

proc tables::close_csv {handle} {
    lassign $handle f path
    close $f
    file rename -force $path.part $path
    return $path
}

proc tables::passive_files {text log corner process out} {
    set k [expr {$decks::boltzmann}]
    set written {}

    # resistors: R(L) = sheet * L / W + end
    set r [dict create]
    foreach row [result_lines $text $log resistor 4] {
        lassign $row width l t value
        dict set r $width $t $l $value
    }
    set noise [dict create]
    foreach row [result_lines $text $log resnoise 4] {
        lassign $row width l t value
        dict set noise $width $t $value
    }
    set lengths $decks::res_lengths
    set long [lindex $lengths end]
    set handle [open_csv $out res_xhigh_po $process $corner \
        "sky130_fd_pr__res_xhigh_po_W, $decks::res_volts V across, substrate at 0 V, sheet and end from the [lindex $lengths 1] and $long um lengths;\
        en is the .noise voltage density at 1 MHz of the $long um resistor, beside sqrt(4kTR)"]
    set head {w[m] temp[C]}
    foreach l $lengths { lappend head r_${l}um\[ohm\] }
    lappend head sheet\[ohm/sq\] end\[ohm\] en_${long}um\[V/rtHz\] en_4kTR_${long}um\[V/rtHz\]
    puts [lindex $handle 0] [join $head ,]
    foreach width $decks::res_widths {
        set w [expr {[string map {p .} $width] * 1e-6}]
        foreach t $decks::temps {
            set cells [list [format %.6g $w] $t]
            foreach l $lengths {
                if {![dict exists $r $width $t $l]} { error "$log: no resistor $width L $l at $t C" }
                lappend cells [dict get $r $width $t $l]
            }
            if {![dict exists $noise $width $t]} { error "$log: no resistor noise $width at $t C" }
            set short [lindex $lengths 1]
            set slope [expr {([dict get $r $width $t $long] - [dict get $r $width $t $short]) / (($long - $short) * 1e-6)}]
            set ohms [dict get $r $width $t $long]
            lappend cells [format %.6g [expr {$slope * $w}]] \
                [format %.6g [expr {[dict get $r $width $t $short] - $slope * $short * 1e-6}]] \
                [format %.6g [expr {[dict get $noise $width $t] * $ohms}]] \
                [format %.6g [expr {sqrt(4 * $k * ($t + 273.15) * $ohms)}]]
            puts [lindex $handle 0] [join $cells ,]
        }
    }
    lappend written [close_csv $handle]

    # MIM capacitor: C = area * A + perimeter * P + corner, three sizes
    set c [dict create]
    foreach row [result_lines $text $log capacitor 4] {
        lassign $row w l t value
        dict set c $t "$w $l" $value
    }
    set handle [open_csv $out cap_mim_m3_1 $process $corner \
        "sky130_fd_pr__cap_mim_m3_1 by .ac at 1 MHz, sizes [join $decks::cap_sizes {, }] um; C = area * W * L + perimeter * 2 (W + L) + corner"]
    set head {temp[C] area[F/m2] perimeter[F/m] corner[F]}
    foreach size $decks::cap_sizes { lappend head c_[join $size x]um\[F\] }
    puts [lindex $handle 0] [join $head ,]
    foreach t $decks::temps {
        set rows {}
        set values {}
        foreach size $decks::cap_sizes {
            if {![dict exists $c $t $size]} { error "$log: no capacitor $size at $t C" }
            lassign $size w l
            lappend rows [list [expr {$w * $l * 1e-12}] [expr {2 * ($w + $l) * 1e-6}] 1.0]
            lappend values [dict get $c $t $size]
        }
        lassign [solve3 $rows $values] area perimeter fixed
        set cells [list $t [format %.6g $area] [format %.6g $perimeter] [format %.6g $fixed]]
        foreach value $values { lappend cells [format %.6g $value] }
        puts [lindex $handle 0] [join $cells ,]
    }
    lappend written [close_csv $handle]

    # drain junctions: the showmod block after each 'junction NAME' line
    set params {cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd tcj tcjsw tcjswg tpb tpbsw tpbswg}
    set handle [open_csv $out junctions $process $corner \
        "drain junction parameters of the 1.8 V devices by showmod, per table width and length (BSIM4 names, SI units)"]
    puts [lindex $handle 0] [join [list device w\[m\] l\[m\] model {*}$params] ,]
    foreach inst [decks::instances] {
        if {[dict get $inst device] eq "nfet_03v3_nvt"} { continue }
        set name [dict get $inst name]
        set start [string first "\njunction $name\n" $text]
        if {$start < 0} { error "$log: no junction block of $name" }
        set rest [string range $text [expr {$start + 1}] end]
        set stop [string first "\njunction " $rest 1]
        set block [expr {$stop < 0 ? $rest : [string range $rest 0 $stop]}]
        if {![regexp -line {^\s+model\s+\S+:(\S+)$} $block -> model]} { error "$log: junction block of $name names no model" }
        set cells [list [dict get $inst device] [dict get $inst w]e-6 [dict get $inst l]e-6 $model]
        foreach p $params {
            if {![regexp -line "^\\s+$p\\s+(\\S+)\\s*\$" $block -> value] || ![finite $value]} {
                error "$log: junction block of $name has no number for $p"
            }
            lappend cells $value
        }
        puts [lindex $handle 0] [join $cells ,]
    }
    lappend written [close_csv $handle]
    return $written
}

proc tables::det3 {m} {
    lassign $m a b c
    lassign $a a1 a2 a3
    lassign $b b1 b2 b3
    lassign $c c1 c2 c3
    return [expr {$a1 * ($b2 * $c3 - $b3 * $c2) - $a2 * ($b1 * $c3 - $b3 * $c1) + $a3 * ($b1 * $c2 - $b2 * $c1)}]
}

# x of a 3 by 3 system rows * x = values, by Cramer's rule
proc tables::solve3 {rows values} {
    set d [det3 $rows]
    if {abs($d) < 1e-300} { error "solve3: singular sizes" }
    set x {}
    foreach k {0 1 2} {
        set m {}
        foreach row $rows v $values { lappend m [lreplace $row $k $k $v] }
        lappend x [expr {[det3 $m] / $d}]
    }
    return $x
}

# ---------------------------------------------------------------- the set of tables

# The skew sections' senses: the kit's sf makes the nfet faster and the pfet slower than tt,
# fs the reverse. VGS at 2 uA/um, L 0.5 um, W 10 um, 27 C, VSB 0, VDS half the supply.
variable tables::sense_point {density 2.0 l 0.5 w 10 temp 27 vsb 0}

# the table reader, sourced when first needed
proc tables::reader {} {
    variable here
    if {[namespace which -command ::lookup::open] eq ""} { uplevel #0 [list source [file join $here lookup.tcl]] }
}

proc tables::skew_vgs {dir device corner} {
    variable sense_point
    reader
    lassign [decks::parse_corner $corner] process vdd
    set table [lookup::open $dir $device $corner]
    dict with sense_point {
        return [lookup::vgs_at $table id/w $density $l $w $temp $vsb [expr {$vdd / 2.0}]]
    }
}

proc tables::check_senses {dir} {
    set lines {}
    foreach vdd $decks::supplies {
        set label [decks::vdd_label $vdd]
        foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
            foreach process {sf tt fs} {
                set vgs($process) [skew_vgs $dir $device ${process}_$label]
            }
            # faster needs less VGS for the same current density
            if {$device eq "nfet_01v8_lvt"} {
                set sound [expr {$vgs(sf) < $vgs(tt) && $vgs(tt) < $vgs(fs)}]
                set want "sf < tt < fs"
            } else {
                set sound [expr {$vgs(sf) > $vgs(tt) && $vgs(tt) > $vgs(fs)}]
                set want "sf > tt > fs"
            }
            set line [format "%s at %s V: VGS sf %.3f, tt %.3f, fs %.3f V" $device $vdd $vgs(sf) $vgs(tt) $vgs(fs)]
            if {!$sound} {
                error "$line, where the kit's sections give $want\
                    ([file join $dir $device sf_$label.csv] and [file join $dir $device fs_$label.csv])"
            }
            lappend lines $line
        }
    }
    return $lines
}

# every file of the set present, and the skews' senses
proc tables::check_set {dir} {
    set missing {}
    foreach device [decks::device_names] {
        foreach corner [decks::corners] {
            set path [file join $dir $device $corner.csv]
            if {![file readable $path]} { lappend missing $path }
        }
    }
    foreach folder {res_xhigh_po cap_mim_m3_1 junctions} {
        foreach process $decks::processes {
            set path [file join $dir $folder $process.csv]
            if {![file readable $path]} { lappend missing $path }
        }
    }
    if {[llength $missing]} { error "[llength $missing] table files missing: [join $missing {, }]" }

    # every device table holds the widths of its device
    reader
    foreach device [decks::device_names] {
        set widths [dict get [decks::device $device] widths]
        foreach corner [decks::corners] {
            set held [lookup::widths [lookup::open $dir $device $corner]]
            if {$held ne $widths} {
                error "[file join $dir $device $corner.csv] holds the widths [join $held {, }] um,\
                    where decks gives [join $widths {, }] um"
            }
        }
    }
    set lines [check_senses $dir]
    return "[llength [decks::device_names]] devices x [llength [decks::corners]] corners, each with its\
        device's widths, and [llength $decks::processes] passive and junction sets present; skew senses hold:\n[join $lines \n]"
}
