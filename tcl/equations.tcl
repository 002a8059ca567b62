# ------------------------------------------------------------------------------
# equations.tcl    figures of the degenerated folded cascode from the tables
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require math::interpolate

if {![info exists ::lookup::axis_names]} {
    source [file join [file dirname [file normalize [info script]]] lookup.tcl]
}

namespace eval equations {

    # ---------------------------------------------------------------- constants

    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable pi        [expr {acos(-1)}]

    # saturation margin of every device (V)
    variable margin    0.05

    # frequency of the noise figure (Hz)
    variable noise_freq 1e6

    # band of the whole-band loop figures of equations::amplifier (Hz, Hz, points a decade): the
    # main loop's 80 dB and the local loops' 30 dB or so keep them over 1 far below 100 kHz, and
    # above 10 GHz every loop has fallen 40 dB or more under 1. The tests read the same loops at
    # 40 points a decade from 1 kHz against the probe runs.
    variable stability_band {1e5 1e10 8}

    # results kept by remember before the store is emptied
    variable memo_limit 20000

    # The kit's models carry tnom = 30 C, the reference of the junction temperature terms.
    variable tnom      30

    # ---------------------------------------------------------------- state

    variable dir       build/tables
    variable handles
    variable passives
    array set handles  {}
    array set passives {}

    # each booster's Thevenin form by response and frequency, kept apart from the store of
    # equations::remember so that the many frequencies of the whole band do not empty it
    variable ports
    array set ports    {}
}

# ---------------------------------------------------------------- tables

# table folder of every later lookup; the cache is emptied
proc equations::tables {path} {
    variable dir
    variable handles
    variable passives
    if {![file isdirectory $path]} { error "no table folder $path" }
    set dir $path
    array unset handles
    array unset passives
    forget
    return $path
}

# Results of point, small, stage_points, booster and line_transfer are kept by their whole
# inputs, since one evaluation of the amplifier asks for the same stage about forty times. The
# store is emptied with the tables, and whenever it holds more than memo_limit results.
proc equations::remember {kind key script} {
    variable memo
    variable memo_limit
    if {[info exists memo($kind,$key)]} { return $memo($kind,$key) }
    if {[array size memo] >= $memo_limit} { forget }
    set result [uplevel 1 $script]
    set memo($kind,$key) $result
    return $result
}
proc equations::forget {} {
    variable memo
    variable ports
    array unset memo
    array unset ports
}

proc equations::thermal {temp} {
    variable boltzmann
    return [expr {$boltzmann * ($temp + 273.15)}]
}

proc equations::ut {temp} {
    variable charge
    return [expr {[thermal $temp] / $charge}]
}

# corner dict: name process temp vdd
proc equations::corner {name process temp vdd} {
    foreach {what value} [list temp $temp vdd $vdd] {
        if {![string is double -strict $value]} { error "corner $name: $what '$value' is no number" }
    }
    if {$process ni $decks::processes} {
        error "corner $name: unknown process '$process' (known: [join $decks::processes {, }])"
    }
    return [dict create name $name process $process temp $temp vdd $vdd]
}

# Text of a limits file after a check of every line. Comment lines come back blank and key
# lines as key = value without their comments, so the readers' patterns see no comment and the
# line numbers hold. A last line without its newline is refused as cut.
proc equations::limits_text {path} {
    if {![file readable $path]} { error "no limits file $path" }
    set f [open $path]
    fconfigure $f -encoding utf-8
    set lines [split [read $f] \n]
    close $f

    set cut [expr {[lindex $lines end] ne ""}]
    if {!$cut} { set lines [lrange $lines 0 end-1] }

    set kept {}
    set number 0
    foreach line $lines {
        incr number
        set last [expr {$cut && $number == [llength $lines]}]
        if {[catch {limits_line [string trim $line]} entry]} {
            if {$last} { append entry " (the file ends inside this line)" }
            error "$path:$number: $entry"
        }
        lassign $entry key checked
        if {$last && $key ne ""} { error "$path:$number: the file ends inside line $number, the value of $key is cut" }
        if {$last} { error "$path:$number: the file ends inside line $number" }
        lappend kept $checked
    }
    return "[join $kept \n]\n"
}

# {key line} of one trimmed line of a limits file, the key empty on a blank, comment or
# header line. A value is a basic string, a decimal number, true or false, or a one-line
# array of strings and numbers.
proc equations::limits_line {line} {
    if {$line eq "" || [string index $line 0] eq "#"} { return {{} {}} }
    if {[string index $line 0] eq "\["} {
        if {![regexp {^(\[\[(?:corner|spec)\]\])\s*(?:#.*)?$} $line -> header]} { error "unknown table header '$line'" }
        return [list {} $header]
    }
    if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
        error "neither a comment, a table header nor key = value: '$line'"
    }
    if {$text eq "" || [string index $text 0] eq "#"} { error "no value for $key" }

    # array
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} { error "unterminated array in the value of $key" }
            lassign [limits_scalar $key $text $rest {string number}] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {$rest eq ""} {
                error "unterminated array in the value of $key"
            } elseif {[string index $rest 0] ne "\]"} {
                error "garbled value of $key: '$text'"
            }
        }
        set value "\[[join $items {, }]\]"
        set rest [string range $rest 1 end]
    } else {
        lassign [limits_scalar $key $text $text {string number boolean}] value rest
    }

    # nothing but a comment after the value
    set rest [string trim $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} { error "garbled value of $key: '$text'" }
    return [list $key "$key = $value"]
}

# {token rest} of the string, number or boolean at the start of REST, within the value TEXT
# of KEY. Underscores between digits are dropped, since the readers take numbers as Tcl does.
proc equations::limits_scalar {key text rest kinds} {
    set patterns {
        string  {^"(?:[^"\\[:cntrl:]]|\t|\\[btnfr"\\]|\\u[[:xdigit:]]{4}|\\U[[:xdigit:]]{8})*"}
        number  {^[+-]?(?:0|[1-9](?:_?[0-9])*)(?:\.[0-9](?:_?[0-9])*)?(?:[eE][+-]?[0-9](?:_?[0-9])*)?}
        boolean {^(?:true|false)}
    }
    foreach kind $kinds {
        if {![regexp [dict get $patterns $kind] $rest token]} { continue }
        set after [string range $rest [string length $token] end]
        if {![regexp {^(?:$|[\s,\]#])} $after]} { error "garbled value of $key: '$text'" }
        if {$kind eq "number"} { set token [string map {_ {}} $token] }
        return [list $token $after]
    }

    # a string that did not match
    if {[string index $rest 0] eq "\"" && "string" in $kinds} {
        if {![regexp {^"(?:[^"\\]|\\.)*"} $rest]} { error "unterminated string in the value of $key" }
        error "bad escape or control character in a string in the value of $key"
    }
    error "garbled value of $key: '$text'"
}

# the sign-off corners of a limits file, in its order; a passive corner other than the
# tables' pairing is refused
proc equations::corners {path} {
    set text [limits_text $path]
    set list {}
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        set body [lindex [split $block {[}] 0]
        set fields [dict create]
        foreach key {name process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\]+?)\"?\\s*$" $body -> value]} {
                dict set fields $key $value
            } elseif {$key ni {res cap}} {
                error "$path: a corner has no $key"
            }
        }
        set corner [corner [dict get $fields name] [dict get $fields process] [dict get $fields temp] [dict get $fields vdd]]
        set pairing [decks::pairing [dict get $fields process]]
        foreach key {res cap} {
            set value [expr {[dict exists $fields $key] ? [dict get $fields $key] : "typical"}]
            if {$value ne $pairing} {
                error "$path: corner [dict get $fields name] has $key $value, the tables hold $pairing"
            }
        }
        lappend list $corner
    }
    if {[llength $list] == 0} { error "$path: no corner" }
    return $list
}

# lookup handle of a device at a corner's process and supply
proc equations::handle {device corner} {
    variable dir
    variable handles
    set table [dict get $corner process]_[decks::vdd_label [dict get $corner vdd]]
    set key $device,$table
    if {![info exists handles($key)]} {
        set handles($key) [lookup::open $dir $device $table]
    }
    return $handles($key)
}

# ---------------------------------------------------------------- passive tables

# rows of a passive table as dicts; every field but the named text columns a number
proc equations::read_passive {path columns {text {}}} {
    if {![file readable $path]} { error "no table $path" }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[llength $lines] < 4} { error "$path: [llength $lines] lines, a generator, title, header and rows expected" }
    foreach k {0 1} {
        if {![string match "# *" [lindex $lines $k]]} { error "$path:[expr {$k + 1}]: no comment line" }
    }
    set header [split [lindex $lines 2] ,]
    foreach name $columns {
        if {$name ni $header} { error "$path:3: no column $name" }
    }
    set rows {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, [llength $header] expected"
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name ni $text && (![string is double -strict $value] || $value != $value
                                   || abs($value) == Inf)} {
                error "$path:$number: $name '$value' is no number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc equations::passive {what corner columns {text {}}} {
    variable dir
    variable passives
    set path [file join $dir $what [dict get $corner process].csv]
    if {![info exists passives($path)]} { set passives($path) [read_passive $path $columns $text] }
    return $passives($path)
}

# kit width name (5p73) to metres
proc equations::res_width {name} {
    if {![regexp {^([0-9]+)p([0-9]+)$} $name -> whole part]} { error "resistor width '$name' is no kit width name" }
    return [expr {double("$whole.$part") * 1e-6}]
}

# one res_xhigh_po segment (ohm), piecewise linear in length between the table's lengths
proc equations::segment {corner width length} {
    set rows [passive res_xhigh_po $corner {w[m] temp[C] r_5um[ohm] r_10um[ohm] r_20um[ohm]}]
    set w [res_width $width]
    set temp [dict get $corner temp]
    set row {}
    foreach each $rows {
        if {abs([dict get $each w\[m\]] - $w) < 1e-12 && abs([dict get $each temp\[C\]] - $temp) < 1e-9} {
            set row $each
        }
    }
    if {$row eq ""} { error "res_xhigh_po: no row for width $width at $temp C ([dict get $corner process])" }
    if {![string is double -strict $length] || $length < 5 - 1e-9 || $length > 20 + 1e-9} {
        error "res_xhigh_po_$width: length $length um is outside the table's 5 .. 20 um"
    }
    set points [list 5 [dict get $row r_5um\[ohm\]] 10 [dict get $row r_10um\[ohm\]] 20 [dict get $row r_20um\[ohm\]]]
    return [math::interpolate::interp-linear $points $length]
}

# a resistor of series and parallel segments (ohm)
proc equations::resistance {corner res} {
    foreach key {width length series parallel} {
        if {![dict exists $res $key]} { error "resistor has no $key" }
    }
    dict with res {}
    foreach {name count} [list series $series parallel $parallel] {
        if {![string is integer -strict $count] || $count < 1} { error "resistor $name '$count' is no count" }
    }
    set r [expr {[segment $corner $width $length] * $series / double($parallel)}]
    if {[dict exists $corner drift] && [dict get $corner drift]} { set r [expr {$r * [drift $corner]}] }
    return $r
}

# The res_xhigh_po body's drift at a corner's temperature from the kit's model card, which
# ngspice drops in the combined models (design review D1). The heads, whose drift ngspice keeps,
# are scaled with the body here: they are 0.2 % of a 0p35 segment.
proc equations::drift {corner} {
    set process [dict get $corner process]
    set res [decks::pairing $process]
    return [decks::res_drift [decks::section_params $process $res $res] [dict get $corner temp]]
}

# a cap_mim_m3_1 plate of W x L (um) at a corner (F): area, perimeter and corner terms of the table
proc equations::capacitance {corner w l} {
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} { error "cap_mim_m3_1: $name '$value' is no length" }
    }
    set rows [passive cap_mim_m3_1 $corner {temp[C] area[F/m2] perimeter[F/m] corner[F]}]
    set temp [dict get $corner temp]
    foreach row $rows {
        if {abs([dict get $row temp\[C\]] - $temp) < 1e-9} {
            return [expr {[dict get $row area\[F/m2\]] * $w * $l * 1e-12
                          + [dict get $row perimeter\[F/m\]] * 2 * ($w + $l) * 1e-6 + [dict get $row corner\[F\]]}]
        }
    }
    error "cap_mim_m3_1: no row at $temp C ([dict get $corner process])"
}

# a cap_mim_m3_1 plate {w W l L} (um) at a corner (F); WHAT names it where a side is missing
proc equations::plate {corner plate what} {
    foreach key {w l} {
        if {![dict exists $plate $key]} { error "$what has no $key" }
    }
    return [capacitance $corner [dict get $plate w] [dict get $plate l]]
}

# ---------------------------------------------------------------- device points

# A device: dict device l w nf current, with its length and finger width in um and nf
# fingers. Voltages are magnitudes in the device's own sense.
proc equations::check_device {name dev} {
    foreach key {device l w nf current} {
        if {![dict exists $dev $key]} { error "$name has no $key" }
    }
    set nf [dict get $dev nf]
    if {![string is integer -strict $nf] || $nf < 1} { error "$name: nf '$nf' is no count" }
    set current [dict get $dev current]
    if {![string is double -strict $current] || $current <= 0} { error "$name: current '$current' is not positive" }
}

# drawn width of all fingers (m)
proc equations::width {dev} {
    return [expr {[dict get $dev nf] * [dict get $dev w] * 1e-6}]
}

# dc point: vgs vdsat vth gm gds gmb of a device at its current. A point is kept by its device,
# corner and bias, since a group's sweep leaves the other groups' points as they were.
proc equations::point {name dev corner vds vsb} {
    check_device $name $dev
    set p [remember point [list $dev $corner $vds $vsb] { point_solve $name $dev $corner $vds $vsb }]
    return [dict replace $p name $name]
}
proc equations::point_solve {name dev corner vds vsb} {
    set h [handle [dict get $dev device] $corner]
    set l [dict get $dev l]
    set w [dict get $dev w]
    set temp [dict get $corner temp]
    set width [width $dev]
    set current [dict get $dev current]
    set density [expr {$current / $width}]

    # The table's one finger stands for the group at the gate voltage moved by the kit's
    # threshold term in the group's total width (lookup::shift); vgs is the group's own.
    if {[catch {
        set shift [lookup::shift $h $l $w [dict get $dev nf]]
        set vgs [lookup::vgs_at $h id/w $density $l $w $temp $vsb $vds [dict get $dev nf]]
    } message]} {
        error "$name: $message"
    }
    set table_vgs [expr {$vgs + $shift}]
    set gm_id [lookup::value $h gm/id $l $w $temp $vsb $vds $table_vgs]
    set gm_gds [lookup::value $h gm/gds $l $w $temp $vsb $vds $table_vgs]
    set gm [expr {$gm_id * $current}]

    # body transconductance by a difference along VSB inside the grid
    set axis [dict get [lookup::axes $h $w] vsb]
    set low [expr {max([lindex $axis 0], $vsb - 0.05)}]
    set high [expr {min([lindex $axis end], $vsb + 0.05)}]
    set rise [expr {[lookup::value $h id/w $l $w $temp $low $vds $table_vgs] - [lookup::value $h id/w $l $w $temp $high $vds $table_vgs]}]
    set gmb [expr {$rise / ($high - $low) * $width}]

    return [dict create name $name device [dict get $dev device] l $l w $w nf [dict get $dev nf] width $width \
                current $current vds $vds vsb $vsb vgs $vgs shift $shift gm $gm gds [expr {$gm / $gm_gds}] gmb $gmb \
                vdsat [lookup::value $h vdsat $l $w $temp $vsb $vds $table_vgs] \
                vth [expr {[lookup::value $h vth $l $w $temp $vsb $vds $table_vgs] - $shift}]]
}

# small-signal part of a point: its nine capacitances cgg cdd cdg csg cgd csd cgs cds css (F,
# cxy = dQx/dVy with the bulk as reference) and drain current noise (A2/Hz) at the noise frequency
proc equations::small {point corner} {
    set p [remember small [list [dict remove $point name] $corner] { small_solve $point $corner }]
    return [dict replace $p name [dict get $point name]]
}
proc equations::small_solve {point corner} {
    variable noise_freq
    set h [handle [dict get $point device] $corner]
    set args [list [dict get $point l] [dict get $point w] [dict get $corner temp] [dict get $point vsb] \
                  [dict get $point vds] [expr {[dict get $point vgs] + [dict get $point shift]}]]
    set w [dict get $point width]
    set name [dict get $point name]
    if {[catch {
        set cgg [expr {[lookup::value $h cgg/w {*}$args] * $w}]
        set cdd [expr {[lookup::value $h cdd/w {*}$args] * $w}]
        set matrix [dict create cgg $cgg cdd $cdd]
        foreach pair {dg sg gd sd gs ds ss} {
            dict set matrix c$pair [expr {[lookup::value $h c$pair/w {*}$args] * $w}]
        }
        set gamma [lookup::value $h gamma {*}$args]
        set flicker [expr {[lookup::value $h flicker_1M/w {*}$args] * $w}]
    } message]} {
        error "$name: $message"
    }
    if {abs($noise_freq - 1e6) > 1} { error "the tables hold flicker noise at 1 MHz only" }
    set kt [thermal [dict get $corner temp]]
    set gm [dict get $point gm]
    set thermal [expr {4 * $kt * $gamma * $gm}]

    # Near VGS 0 the model's gamma lies under the shot-noise limit n/2 (design review T2), so the
    # floor takes n/2, capped at 2/3 where the device leaves weak inversion.
    set n_half [expr {1 / (2 * [ut [dict get $corner temp]] * $gm / [dict get $point current])}]
    set floor_gamma [expr {max($gamma, min($n_half, 2.0 / 3))}]
    return [dict merge $point $matrix [dict create gamma $gamma floor_gamma $floor_gamma \
                thermal $thermal floor [expr {4 * $kt * $floor_gamma * $gm}] flicker $flicker \
                noise [expr {$thermal + $flicker}] noise_floor [expr {4 * $kt * $floor_gamma * $gm + $flicker}]]]
}

# ---------------------------------------------------------------- stage

# A stage is the folded cascode of the main amplifier or of a booster, drawn for an nfet input.
# A p-input booster is the same stage seen from vdd: its voltages are distances from vdd and
# its groups name the opposite devices.
#   vdd vin vfold vmirror out          rails, input, fold node, mirror drain, output (V)
#   pair tail fold pcas ncas mirror    groups: device l w nf; ncas may be absent
#   ipair ibranch                      pair current per side, output branch current (A)
#   res                                each of R1 and R2: width length series parallel, or absent
#   body                               rail or source, the pair's body tie
proc equations::group {stage name current} {
    if {![dict exists $stage $name]} { error "stage has no $name group" }
    return [dict merge [dict get $stage $name] [dict create current $current]]
}

proc equations::require {stage keys} {
    foreach key $keys {
        if {![dict exists $stage $key]} { error "stage has no $key" }
        set value [dict get $stage $key]
        if {$key ni {pair tail fold pcas ncas mirror res body boost_p boost_n}
            && ![string is double -strict $value]} {
            error "stage $key '$value' is no number"
        }
    }
}

# degeneration R1 + R2 (ohm), zero without resistors
proc equations::degeneration {stage corner} {
    if {![dict exists $stage res]} { return 0.0 }
    return [expr {2 * [resistance $corner [dict get $stage res]]}]
}

# dc points of every device at one output voltage; an error names the stage's label
proc equations::stage_points {stage corner out} {
    remember points [list $stage $corner $out] { stage_labelled $stage $corner $out }
}
proc equations::stage_labelled {stage corner out} {
    if {[catch {stage_solve $stage $corner $out} result options]} {
        if {[dict exists $stage label]} { set result "[dict get $stage label] $result" }
        return -options $options $result
    }
    return $result
}

proc equations::stage_solve {stage corner out} {
    require $stage {vdd vin vfold vmirror ipair ibranch pair tail fold pcas mirror}
    dict with stage {}
    set body [expr {[dict exists $stage body] ? [dict get $stage body] : "rail"}]
    if {$body ni {rail source}} { error "pair body '$body' is neither rail nor source" }
    set ifold [expr {$ipair + $ibranch}]
    set pair_dev [group $stage pair $ipair]

    # tail node with the pair's body effect
    set top [lindex [dict get [lookup::axes [handle [dict get $pair_dev device] $corner] [dict get $pair_dev w]] vsb] end]
    set vs [expr {min($vin - 0.5, $top)}]
    for {set k 0} {$k < 40} {incr k} {
        if {$vs <= 0} { error "pair: the tail node falls to $vs V" }
        set vsb [expr {$body eq "rail" ? $vs : 0.0}]
        set p [point pair $pair_dev $corner [expr {$vfold - $vs}] $vsb]
        set next [expr {$vin - [dict get $p vgs]}]
        if {abs($next - $vs) < 1e-6} { break }
        set vs $next
    }
    if {abs($next - $vs) >= 1e-6} { error "pair: the tail node did not settle" }
    set vs $next
    set vsb [expr {$body eq "rail" ? $vs : 0.0}]
    set points [dict create]
    foreach side {1 2} { dict set points pair$side [point pair$side $pair_dev $corner [expr {$vfold - $vs}] $vsb] }
    foreach side {1 2} { dict set points tail$side [point tail$side [group $stage tail $ipair] $corner $vs 0] }
    foreach side {1 2} { dict set points fold$side [point fold$side [group $stage fold $ifold] $corner [expr {$vdd - $vfold}] 0] }

    # mirror diode node: through the nfet cascode, or the mirror's own drain
    set mirror_dev [group $stage mirror $ibranch]
    if {[dict exists $stage ncas]} {
        set m1 [point mirror1 $mirror_dev $corner $vmirror 0]
        set d1 [dict get $m1 vgs]
        dict set points mirror1 $m1
        dict set points mirror2 [point mirror2 $mirror_dev $corner $vmirror 0]
        set ncas_dev [group $stage ncas $ibranch]
        dict set points ncas1 [point ncas1 $ncas_dev $corner [expr {$d1 - $vmirror}] $vmirror]
        dict set points ncas2 [point ncas2 $ncas_dev $corner [expr {$out - $vmirror}] $vmirror]
    } else {
        set d1 0.3
        for {set k 0} {$k < 40} {incr k} {
            set m1 [point mirror1 $mirror_dev $corner $d1 0]
            set next [dict get $m1 vgs]
            if {abs($next - $d1) < 1e-6} { break }
            set d1 $next
        }
        dict set points mirror1 [point mirror1 $mirror_dev $corner $next 0]
        set d1 $next
        dict set points mirror2 [point mirror2 $mirror_dev $corner $out 0]
    }
    set pcas_dev [group $stage pcas $ibranch]
    set pvsb [expr {$vdd - $vfold}]
    dict set points pcas1 [point pcas1 $pcas_dev $corner [expr {$vfold - $d1}] $pvsb]
    dict set points pcas2 [point pcas2 $pcas_dev $corner [expr {$vfold - $out}] $pvsb]

    # gate voltages that the bias cell must give, in the stage's frame
    set gates [dict create \
        tail [dict get $points tail1 vgs] \
        fold [expr {$vdd - [dict get $points fold1 vgs]}] \
        pcas [expr {$vfold - [dict get $points pcas1 vgs]}]]
    if {[dict exists $stage ncas]} {
        dict set gates ncas [expr {$vmirror + [dict get $points ncas1 vgs]}]
    }
    return [dict create points $points vs $vs d1 $d1 out $out vdd $vdd gates $gates]
}

# ---------------------------------------------------------------- headroom

# VDS - VDSAT - margin of every device (V) at the stage's output voltages
proc equations::headroom {stage corner outs} {
    variable margin
    set slack [dict create]
    foreach out $outs {
        set op [stage_points $stage $corner $out]
        dict for {name p} [dict get $op points] {
            set s [expr {[dict get $p vds] - [dict get $p vdsat] - $margin}]
            if {![dict exists $slack $name] || $s < [lindex [dict get $slack $name] 0]} {
                dict set slack $name [list $s $out [dict get $p vds] [dict get $p vdsat]]
            }
        }
    }
    return $slack
}

# {device slack out} of the least slack; ties keep the first
proc equations::least {slack} {
    set best {}
    dict for {name entry} $slack {
        set s [lindex $entry 0]
        if {$best eq "" || $s < [lindex $best 1]} { set best [list $name $s [lindex $entry 1]] }
    }
    if {$best eq ""} { error "no device slack to compare" }
    return $best
}

# stops with the device named where a slack is negative
proc equations::check_headroom {slack corner {where ""}} {
    variable margin
    dict for {name entry} $slack {
        lassign $entry s out vds vdsat
        if {$s < 0} {
            error [format "headroom: %s%s at %s, out %.3f V: VDS - VDSAT %.1f mV, under the %.0f mV margin" \
                       $where $name [dict get $corner name] $out [expr {($vds - $vdsat) * 1e3}] [expr {$margin * 1e3}]]
        }
    }
    return [least $slack]
}

# ---------------------------------------------------------------- transconductance and gain

# Gm of the mirror-folded output (S) with the pair's body effect
proc equations::gm {op stage corner} {
    set p [dict get $op points pair1]
    set r [degeneration $stage $corner]
    set eta [pair_eta $p $stage]
    return [expr {2.0 / ($r * (1 + $eta) + 2.0 / [dict get $p gm])}]
}

proc equations::pair_eta {p stage} {
    if {[dict exists $stage body] && [dict get $stage body] eq "source"} { return 0.0 }
    return [expr {[dict get $p gmb] / [dict get $p gm]}]
}

# the survey's transconductance 1 / (R1 + R2) of the same stage (S)
proc equations::gm_survey {stage corner} {
    set r [degeneration $stage $corner]
    if {$r <= 0} { error "the survey's Gm needs a degeneration resistor" }
    return [expr {1.0 / $r}]
}

proc equations::ro {p} { return [expr {1.0 / [dict get $p gds]}] }

proc equations::parallel {a b} { return [expr {$a * $b / ($a + $b)}] }

# impedance at the fold node without the cascode (ohm): folding source beside the pair's drain
proc equations::fold_impedance {op stage corner side} {
    set p [dict get $op points pair$side]
    set t [dict get $op points tail$side]
    set r [degeneration $stage $corner]
    set gmp [expr {[dict get $p gm] + [dict get $p gmb]}]
    set source [parallel [ro $t] [expr {$r + 1.0 / $gmp + 1e-3}]]
    set drain [expr {[ro $p] + (1 + $gmp * [ro $p]) * $source}]

    # On the output side a change of pair2's drain current crosses to pair1, whose drain current
    # the mirror returns to the output, so the pair's drain counts 1 + k times, k being the share
    # that pair1 takes: through R1 + R2 past tail1, or past the shared tail without them.
    if {$side == 2} {
        set across [expr {$r > 0 ? [ro $t] / ([ro $t] + $r + [parallel [ro $t] [expr {1.0 / $gmp}]]) : 1.0}]
        set taken [expr {$r > 0 ? [ro $t] / ([ro $t] + 1.0 / $gmp) : [ro $t] / 2 / ([ro $t] / 2 + 1.0 / $gmp)}]
        set drain [expr {$drain / (1 + $across * $taken)}]
    }
    return [parallel [ro [dict get $op points fold$side]] $drain]
}

# booster gain (V/V) of a boost entry: {gain A} or {stage S}
proc equations::boost_gain {stage corner which} {
    if {![dict exists $stage $which]} { return 0.0 }
    set boost [dict get $stage $which]
    if {[dict exists $boost gain]} { return [dict get $boost gain] }
    if {[dict exists $boost stage]} {
        set inner [dict replace [dict get $boost stage] cload 0.0]
        return [remember gain [list $inner $corner] {
            network_dc [network [stage_points $inner $corner [dict get $inner out]] $inner $corner 0]
        }]
    }
    error "$which is neither {gain A} nor {stage S}"
}

# DC gain (V/V) of a stage's open network, solved at 1 Hz. A booster's gain is read here,
# because the closed form of dc_gain reads booster P about 0.9 dB over its own network and its
# ac run (design review E16).
proc equations::network_dc {network} {
    lassign [dict get [network_solve $network 1.0] out] re im
    return [expr {hypot($re, $im)}]
}

# output resistance of the up and down paths (ohm)
proc equations::output_resistance {op stage corner} {
    set pc [dict get $op points pcas2]
    set zs [fold_impedance $op $stage $corner 2]
    set ap [boost_gain $stage $corner boost_p]
    set up [expr {[ro $pc] + $zs * (1 + ([dict get $pc gm] * (1 + $ap) + [dict get $pc gmb]) * [ro $pc])}]
    set m [dict get $op points mirror2]
    if {[dict exists $op points ncas2]} {
        set nc [dict get $op points ncas2]
        set an [boost_gain $stage $corner boost_n]
        set down [expr {[ro $nc] + [ro $m] * (1 + ([dict get $nc gm] * (1 + $an) + [dict get $nc gmb]) * [ro $nc])}]
    } else {
        set down [ro $m]
    }
    return [list $up $down]
}

# DC gain (V/V): Gm times the output resistance
proc equations::dc_gain {op stage corner} {
    lassign [output_resistance $op $stage $corner] up down
    return [expr {[gm $op $stage $corner] * [parallel $up $down]}]
}

proc equations::db {ratio} { return [expr {20 * log10($ratio)}] }

# ---------------------------------------------------------------- junctions and capacitance

# area (m2) and perimeter (m) of diffusion stripes 0.29 um long across fingers of width w (um),
# the rule of the kit's xschem symbols
proc equations::stripe_geometry {w stripes} {
    set finger [expr {$w * 1e-6}]
    set ends 0.29e-6
    return [list [expr {$stripes * $finger * $ends}] [expr {2 * $stripes * ($finger + $ends)}]]
}

# drain area and perimeter of nf fingers: int((nf + 1) / 2) stripes
proc equations::drain_geometry {w nf} {
    return [stripe_geometry $w [expr {($nf + 1) / 2}]]
}

# junction parameters of a device, length and finger width (um) at a corner
proc equations::junction {device l w corner} {
    set names {cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd tcj tcjsw tcjswg tpb tpbsw tpbswg}
    set rows [passive junctions $corner [concat device w\[m\] l\[m\] $names] {device model}]
    foreach row $rows {
        if {[dict get $row device] eq $device && abs([dict get $row l\[m\]] - $l * 1e-6) < 1e-12
                && abs([dict get $row w\[m\]] - $w * 1e-6) < 1e-12} {
            return $row
        }
    }
    error "junctions/[dict get $corner process].csv: no row for $device at l $l um, w $w um"
}

# c0 (F) and dC/dV (F/V) of one drain junction at reverse bias VR; sense -1 for a drain whose
# reverse bias falls as the node rises (pfet), +1 where it rises with the node (nfet)
proc equations::junction_c {row area perimeter gate_edge vr temp} {
    variable tnom
    set dt [expr {$temp - $tnom}]
    set c0 0.0
    set c1 0.0
    foreach {cj mj pb tc tp size} [list cjd mjd pbd tcj tpb $area \
                                       cjswd mjswd pbswd tcjsw tpbsw $perimeter \
                                       cjswgd mjswgd pbswgd tcjswg tpbswg $gate_edge] {
        set cjt [expr {[dict get $row $cj] * (1 + [dict get $row $tc] * $dt)}]
        set pbt [expr {[dict get $row $pb] - [dict get $row $tp] * $dt}]
        set m [dict get $row $mj]
        set base [expr {1 + $vr / $pbt}]
        set c [expr {$cjt * $size * $base ** (-$m)}]
        set c0 [expr {$c0 + $c}]
        set c1 [expr {$c1 + $c * $m / ($pbt * $base)}]
    }
    # c1 here is -dC/dVR, the fall of the capacitance per volt of reverse bias
    return [list $c0 $c1]
}

# c0 and c1 = dC/dVnode of the node's drains. A drain: dict device l w ad pd edge side, with
# side n (reverse bias = node) or p (reverse bias = vdd - node); l and w in um, ad, pd and the
# gate-edge length in m2, m and m.
proc equations::node_junctions {drains node vdd corner} {
    set c0 0.0
    set c1 0.0
    foreach drain $drains {
        dict with drain {}
        set row [junction $device $l $w $corner]
        if {$side eq "n"} { set vr $node; set sense -1 } elseif {$side eq "p"} { set vr [expr {$vdd - $node}]; set sense 1 } else {
            error "drain side '$side' is neither n nor p"
        }
        if {$vr < 0} { error "$device drain is forward biased ($vr V)" }
        lassign [junction_c $row $ad $pd $edge $vr [dict get $corner temp]] a b
        set c0 [expr {$c0 + $a}]
        set c1 [expr {$c1 + $sense * $b}]
    }
    return [list $c0 $c1]
}

# the stage's own compensation capacitor on its output (F), cout, beside the load; 0 without one
proc equations::compensation {stage} {
    if {![dict exists $stage cout]} { return 0.0 }
    set c [dict get $stage cout]
    if {![string is double -strict $c] || $c < 0} { error "the output's compensation capacitor '$c' is no capacitance" }
    return $c
}

# {c0 c1} of the output node (F, F/V): load, the compensation capacitor, the cdd of the devices on it from the tables, and
# their drain junctions; cdd holds the gate-edge junction's c0, so the gate edge adds only to c1.
# A stage described from vdd has its node at vdd - out.
proc equations::output_node {op stage corner} {
    set total [expr {[dict get $stage cload] + [compensation $stage]}]
    set drains {}
    set lower [expr {[dict exists $op points ncas2] ? "ncas2" : "mirror2"}]
    foreach name [list pcas2 $lower] {
        set p [small [dict get $op points $name] $corner]
        set total [expr {$total + [dict get $p cdd]}]
        lassign [drain_geometry [dict get $p w] [dict get $p nf]] ad pd
        set side [expr {[string match p* [dict get $p device]] ? "p" : "n"}]
        lappend drains [dict create device [dict get $p device] l [dict get $p l] w [dict get $p w] \
                            ad $ad pd $pd edge [dict get $p width] side $side]
    }
    set out [dict get $op out]
    set vdd [dict get $stage vdd]
    if {[string match p* [dict get $op points pair1 device]]} { set out [expr {$vdd - $out}] }
    lassign [node_junctions $drains $out $vdd $corner] - c1
    lassign [node_junctions [lmap d $drains { dict replace $d edge 0 }] $out $vdd $corner] c0
    return [list [expr {$total + $c0}] $c1]
}

# capacitance at the output node (F)
proc equations::output_capacitance {op stage corner} {
    return [lindex [output_node $op $stage $corner] 0]
}

# first-order unity-gain frequency (Hz): Gm over the output capacitance
proc equations::gbw_first {op stage corner} {
    variable pi
    return [expr {[gm $op $stage $corner] / (2 * $pi * [output_capacitance $op $stage $corner])}]
}

# ---------------------------------------------------------------- small-signal network

# The loop is solved on the stage's small-signal network, one frequency at a time. Each device
# enters with gm, gmb, gds and its nine capacitances from the tables, the bulk as reference.
# The drains' and the moving sources' area and perimeter junctions, R1 + R2, the load and the
# boosters complete it. Rails and bias lines are AC ground.

# source area and perimeter of nf fingers: int((nf + 2) / 2) stripes
proc equations::source_geometry {w nf} {
    return [stripe_geometry $w [expr {($nf + 2) / 2}]]
}

# A booster drives the cascode's gate to A(jw) times the diode side's node minus the held node.
# A(jw) is the booster's own network, loaded by that gate's cgg, so that its mirror and fold
# poles count as well as its dominant one. Its input devices load both nodes with the gate
# capacitance that their common source does not follow. A {gain A} entry is ideal.
proc equations::booster {stage corner which load} {
    remember booster [list [dict get $stage $which] $corner $load] {
        booster_solve $stage $corner $which $load
    }
}
proc equations::booster_solve {stage corner which load} {
    set boost [dict get $stage $which]
    if {[dict exists $boost gain]} {
        return [dict create a0 [dict get $boost gain] cin 0.0]
    }
    if {![dict exists $boost stage]} { error "$which is neither {gain A} nor {stage S}" }

    # the booster's compensation capacitor, cc (F), sits on its output beside the load
    set inner [dict get $boost stage]
    set cc [expr {[dict exists $inner cc] ? [dict get $inner cc] : 0.0}]
    if {![string is double -strict $cc] || $cc < 0} { error "$which: compensation capacitor '$cc' is no capacitance" }
    set inner [dict replace $inner cload [expr {$load + $cc}]]
    set op [stage_points $inner $corner [dict get $inner out]]
    set input [small [dict get $op points pair1] $corner]
    set network [network $op $inner $corner 0]
    return [dict create a0 [network_dc $network] cin [expr {[dict get $input cgg] + [dict get $input cgs]}] \
                network $network]
}

# output node of each booster of the stage, 0 for one that it lacks
proc equations::booster_gates {stage} {
    set gates [dict create boost_p 0 boost_n 0]
    foreach {which gate} {boost_p gp boost_n gn} {
        if {[dict exists $stage $which]} {
            if {$which eq "boost_n" && ![dict exists $stage ncas]} { error "booster N needs the nfet cascode it drives" }
            dict set gates $which $gate
        }
    }
    return $gates
}

# Terminals of the stage's devices by point name, each {drain gate source bulk} on the nodes of
# equations::network with 0 for AC ground; CLOSED and DRIVEN are the network's. They follow from
# the stage's description alone: ncas adds the nfet cascodes, res gives the second tail its own
# node s2, body ties the pair's bulk to its source and each booster drives its cascode's gate.
proc equations::terminals {stage {closed 0} {driven inp}} {
    if {$driven ni {inp tail fold}} { error "driven '$driven' is none of inp, tail and fold" }
    if {$closed && $driven ne "inp"} { error "a closed network is driven at inp only" }
    set cascoded [dict exists $stage ncas]
    set tail2 [expr {[dict exists $stage res] ? "s2" : "s1"}]
    set gates [booster_gates $stage]

    # inp is driven, inn and the rails are ground
    set body [expr {[dict exists $stage body] && [dict get $stage body] eq "source"}]
    set gate [dict create inp 0 tail 0 fold 0]
    if {!$closed} { dict set gate $driven inp }
    set terminals [dict create \
        pair1  [list f1 [dict get $gate inp] s1 [expr {$body ? "s1" : 0}]] \
        pair2  [list f2 [expr {$closed ? "inn" : 0}] $tail2 [expr {$body ? $tail2 : 0}]] \
        tail1  [list s1 [dict get $gate tail] 0 0]  tail2 [list $tail2 [dict get $gate tail] 0 0] \
        fold1  [list f1 [dict get $gate fold] 0 0]  fold2 [list f2 [dict get $gate fold] 0 0] \
        pcas1  {d1 0 f1 0} pcas2 [list out [dict get $gates boost_p] f2 0]]
    if {$cascoded} {
        dict set terminals ncas1 {d1 0 m1 0}
        dict set terminals ncas2 [list out [dict get $gates boost_n] m2 0]
        dict set terminals mirror1 {m1 d1 0 0}
        dict set terminals mirror2 {m2 d1 0 0}
    } else {
        dict set terminals mirror1 {d1 d1 0 0}
        dict set terminals mirror2 {out d1 0 0}
    }
    return $terminals
}

# The network of a stage: {nodes G C boosters}, G and C as rows over the nodes with the driven
# column last, boosters as {name gate reference held response}. Without R1 + R2 the two tails
# share one node. CLOSED gives inn a node of its own on pair2's gate for the loop in unity
# feedback and grounds inp; otherwise inn is ground and DRIVEN names what the last column drives:
# inp, or the gates of both tails (tail) or of both folding sources (fold), a bias line.
# JOINED ties inn to out by 1 kS, so that the main loop is closed. SPLIT names a booster whose
# output takes a node of its own, the gate's name with x, joined to the gate by nothing, so that
# a probe between the two reads its local loop.
#
# A booster with a network of its own enters by its Thevenin form at the gate: its open-circuit
# gain A(jw) from its network without load and its output admittance Y(jw), so that the gate's
# own capacitances, cgd to out and cgs to the held node included, load it as they do in the
# circuit. A response without a network (a {gain A} entry, or a test's {a0 cin} or {a0 fu cin})
# drives the gate as a source of 1 kS.
proc equations::network {op stage corner {closed 0} {responses {}} {driven inp} {joined 0} {split {}}} {
    if {$joined && !$closed} { error "only a closed network has an inn to join" }
    set terminals [terminals $stage $closed $driven]
    set pts [dict get $op points]
    set cascoded [dict exists $terminals ncas1]
    set r [degeneration $stage $corner]
    set tail2 [lindex [dict get $terminals tail2] 0]
    set nodes [lsort -unique [list s1 $tail2]]
    lappend nodes f1 f2 d1 out
    if {$cascoded} { lappend nodes m1 m2 }
    if {$closed} { lappend nodes inn }
    set gates [booster_gates $stage]
    foreach gate [dict values $gates] {
        if {$gate ne "0"} { lappend nodes $gate }
    }
    foreach which $split {
        if {![dict exists $gates $which] || [dict get $gates $which] eq "0"} { error "no booster $which to split" }
        lappend nodes [dict get $gates $which]x
    }

    # node voltages for the junctions; a stage described from vdd is turned back
    set vdd [dict get $stage vdd]
    set volts [dict create s1 [dict get $op vs] s2 [dict get $op vs] f1 [dict get $stage vfold] \
                   f2 [dict get $stage vfold] d1 [dict get $op d1] out [dict get $op out] \
                   m1 [dict get $stage vmirror] m2 [dict get $stage vmirror]]
    if {[string match p* [dict get $pts pair1 device]]} {
        set volts [dict map {node v} $volts { expr {$vdd - $v} }]
    }

    set g [dict create]
    set c [dict create]
    dict for {name terms} $terminals {
        lassign $terms d gate s b
        set p [small [dict get $pts $name] $corner]
        set conductance [dict create dg [dict get $p gm] dd [dict get $p gds] \
                             ds [expr {-([dict get $p gm] + [dict get $p gds] + [dict get $p gmb])}]]
        foreach column {g d s} { dict set conductance s$column [expr {-[dict get $conductance d$column]}] }
        set node [dict create g $gate d $d s $s]

        # each row's bulk column takes minus the row's sum, so that moving all four draws nothing
        foreach x {g d s} {
            set sum_g 0.0
            set sum_c 0.0
            foreach y {g d s} {
                set gxy [expr {[dict exists $conductance $x$y] ? [dict get $conductance $x$y] : 0.0}]
                set cxy [dict get $p c$x$y]
                stamp g [dict get $node $x] [dict get $node $y] $gxy
                stamp c [dict get $node $x] [dict get $node $y] $cxy
                set sum_g [expr {$sum_g + $gxy}]
                set sum_c [expr {$sum_c + $cxy}]
            }
            stamp g [dict get $node $x] $b [expr {-$sum_g}]
            stamp c [dict get $node $x] $b [expr {-$sum_c}]
        }

        # area and perimeter junctions of the drain and of a source off the rail
        set side [expr {[string match p* [dict get $p device]] ? "p" : "n"}]
        foreach {terminal geometry} [list $d drain_geometry $s source_geometry] {
            if {$terminal eq "0"} { continue }
            lassign [$geometry [dict get $p w] [dict get $p nf]] ad pd
            set drain [dict create device [dict get $p device] l [dict get $p l] w [dict get $p w] \
                           ad $ad pd $pd edge 0 side $side]
            lassign [node_junctions [list $drain] [dict get $volts $terminal] $vdd $corner] c0
            branch c $terminal 0 $c0
        }
    }

    # degeneration, load and boosters
    if {$r > 0} { branch g s1 s2 [expr {1.0 / $r}] }
    branch c out 0 [expr {[dict get $stage cload] + [compensation $stage]}]
    if {$joined} { branch g out inn 1e3 }
    set boosters {}
    foreach {which held reference} {boost_p f2 f1 boost_n m2 m1} {
        set gate [dict get $gates $which]
        if {$gate eq "0"} { continue }
        if {[dict exists $responses $which]} {
            set b [dict get $responses $which]
        } else {
            set b [booster $stage $corner $which 0.0]
        }
        branch c $reference 0 [dict get $b cin]
        branch c $held 0 [dict get $b cin]
        if {$which in $split} { set gate ${gate}x }
        lappend boosters [list $which $gate $reference $held $b]
    }

    # dense rows of G and C, the driven column last
    set dense {}
    foreach matrix [list $g $c] {
        set rows {}
        foreach row $nodes {
            lappend rows [lmap column [concat $nodes inp] {
                expr {[dict exists $matrix $row,$column] ? [dict get $matrix $row,$column] : 0.0}
            }]
        }
        lappend dense $rows
    }
    return [list $nodes {*}$dense $boosters]
}

# add VALUE to entry (row, column) of matrix NAME in the caller; ground rows are dropped
proc equations::stamp {name row column value} {
    upvar $name matrix
    if {$row eq "0"} { return }
    if {[dict exists $matrix $row,$column]} { set value [expr {[dict get $matrix $row,$column] + $value}] }
    dict set matrix $row,$column $value
}

# a two-terminal admittance between a and b
proc equations::branch {name a b value} {
    upvar $name matrix
    stamp matrix $a $a $value
    stamp matrix $b $b $value
    stamp matrix $a $b [expr {-$value}]
    stamp matrix $b $a [expr {-$value}]
}

# unity-gain frequency of a booster's own network (Hz)
proc equations::booster_unity {response} {
    set low 1e5
    set high 1e11
    foreach f [list $low $high] {
        lassign [booster_gain $response $f] re im
        lappend mags [expr {hypot($re, $im)}]
    }
    if {[lindex $mags 0] <= 1} { return $low }
    if {[lindex $mags 1] > 1} { return $high }
    return [lindex [crossing [list booster_gain $response] $low $high [lindex $mags 0] [lindex $mags 1]] 0]
}

# {f re im}: the frequency (Hz) where the complex gain of the command prefix GAIN crosses 1
# between LOW and HIGH, where its magnitudes are ABOVE (over 1) and BELOW (under 1), and the gain
# there. It is found by regula falsi on ln|gain| against ln f with the Illinois halving of a kept
# end, because the gain is close to a power of f there and bisection needs about 40 solves.
proc equations::crossing {gain low high above below} {
    if {$above < 1 || $below > 1} { error "gain does not cross 1 between $low and $high Hz" }
    set xa [expr {log($low)}]
    set ya [expr {log($above)}]
    set xb [expr {log($high)}]
    set yb [expr {log($below)}]
    set kept ""
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {$xb - $yb * ($xb - $xa) / ($yb - $ya)}]
        lassign [{*}$gain [expr {exp($x)}]] re im
        set y [expr {log(hypot($re, $im))}]
        if {abs($y) < 1e-10 || abs($xb - $xa) < 1e-12} { return [list [expr {exp($x)}] $re $im] }
        if {$y > 0} {
            set xa $x
            set ya $y
            if {$kept eq "b"} { set yb [expr {$yb / 2}] }
            set kept b
        } else {
            set xb $x
            set yb $y
            if {$kept eq "a"} { set ya [expr {$ya / 2}] }
            set kept a
        }
    }
    error "gain's crossing of 1 not found within 60 solves"
}

# booster gain A(jw) at f (complex {re im}): its own network's, the one-pole A0 / (1 + jf A0 / fu)
# of an entry with fu, or a constant A0
proc equations::booster_gain {response f} {
    if {[dict exists $response network]} {
        return [dict get [network_solve [dict get $response network] $f] out]
    }
    set a0 [dict get $response a0]
    if {![dict exists $response fu]} { return [list $a0 0.0] }
    return [cdiv [list $a0 0.0] [list 1.0 [expr {$f * $a0 / [dict get $response fu]}]]]
}

proc equations::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc equations::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br ** 2 + $bi ** 2}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# {A Y} of a booster's network at f, each complex {re im}: A(jw) the open-circuit voltage at its
# output for 1 V between its inputs, Y(jw) its output admittance with the inputs held
proc equations::booster_port {response f} {
    variable ports
    set key [list $response $f]
    if {[info exists ports($key)]} { return $ports($key) }
    if {[array size ports] >= 4000} { array unset ports }
    return [set ports($key) [port_solve $response $f]]
}
proc equations::port_solve {response f} {
    set network [dict get $response network]
    set nodes [lindex $network 0]
    set n [llength $nodes]
    set k [lsearch -exact $nodes out]
    if {$k < 0} { error "the booster's network has no node out" }
    # the driven column, then 1 A into out with nothing driven
    set r -1
    set rows [lmap row [network_rows $network $f] {
        incr r
        concat $row [expr {$r == $k ? 1.0 : 0.0}] 0.0
    }]
    lassign [gauss_many $rows $n 2] driven injected
    set a [lrange $driven [expr {2 * $k}] [expr {2 * $k + 1}]]
    set z [lrange $injected [expr {2 * $k}] [expr {2 * $k + 1}]]
    return [list $a [cdiv {1.0 0.0} $z]]
}

# complex rows of the network at f: each row re im pairs over the nodes, then the driven
# column's negation as the right-hand side. A booster with a network adds its Thevenin form to
# the gate's row: Y v(gate) - Y A (v(reference) - v(held)), the current that it draws from the
# gate. Any other booster's gate row is a conductance of 1 kS against A(jw) times its input, so
# that the gate follows A(jw) whatever else it carries.
proc equations::network_rows {network f} {
    variable pi
    lassign $network nodes g c boosters
    set w [expr {2 * $pi * $f}]
    set rows {}
    foreach grow $g crow $c {
        set row {}
        foreach gv [lrange $grow 0 end-1] cv [lrange $crow 0 end-1] { lappend row $gv [expr {$w * $cv}] }
        lappend row [expr {-[lindex $grow end]}] [expr {-$w * [lindex $crow end]}]
        lappend rows $row
    }
    foreach entry $boosters {
        lassign $entry - gate reference held response
        set k [lsearch -exact $nodes $gate]
        set row [lindex $rows $k]
        if {[dict exists $response network]} {
            lassign [booster_port $response $f] a y
            lassign [cmul $y $a] yar yai
            foreach {node re im} [list $gate {*}$y $reference [expr {-$yar}] [expr {-$yai}] $held $yar $yai] {
                # a reference or held node of 0 is AC ground and takes no entry
                if {$node eq "0"} { continue }
                set j [expr {2 * [lsearch -exact $nodes $node]}]
                lset row $j [expr {[lindex $row $j] + $re}]
                lset row [expr {$j + 1}] [expr {[lindex $row [expr {$j + 1}]] + $im}]
            }
            lset rows $k $row
            continue
        }
        lassign [booster_gain $response $f] ar ai
        foreach {node sense} [list $gate 0 $reference -1 $held 1] {
            set j [expr {2 * [lsearch -exact $nodes $node]}]
            if {$sense == 0} {
                lset row $j [expr {[lindex $row $j] + 1e3}]
            } else {
                lset row $j [expr {[lindex $row $j] + $sense * 1e3 * $ar}]
                lset row [expr {$j + 1}] [expr {[lindex $row [expr {$j + 1}]] + $sense * 1e3 * $ai}]
            }
        }
        lset rows $k $row
    }
    return $rows
}

# solution {re im ...} of N complex equations, each row N re im pairs and the right-hand side
proc equations::gauss {rows n} {
    return [lindex [gauss_many $rows $n 1] 0]
}

# solutions of N complex equations for M right-hand sides, each row N re im pairs and then M
# right-hand sides as re im pairs; one elimination serves them all
proc equations::gauss_many {rows n m} {
    set width [expr {2 * ($n + $m)}]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set size -1
        for {set r $k} {$r < $n} {incr r} {
            set mag [expr {hypot([lindex $rows $r [expr {2 * $k}]], [lindex $rows $r [expr {2 * $k + 1}]])}]
            if {$mag > $size} { set size $mag; set best $r }
        }
        if {$size == 0} { error "the network is singular at unknown $k" }
        set pivot [lindex $rows $best]
        lset rows $best [lindex $rows $k]
        lset rows $k $pivot
        lassign [lrange $pivot [expr {2 * $k}] [expr {2 * $k + 1}]] pr pi_
        set d [expr {$pr * $pr + $pi_ * $pi_}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set row [lindex $rows $r]
            lassign [lrange $row [expr {2 * $k}] [expr {2 * $k + 1}]] ar ai
            if {$ar == 0 && $ai == 0} { continue }
            set fr [expr {($ar * $pr + $ai * $pi_) / $d}]
            set fi [expr {($ai * $pr - $ar * $pi_) / $d}]
            for {set j [expr {2 * $k}]} {$j < $width} {incr j 2} {
                set br [lindex $pivot $j]
                set bi [lindex $pivot [expr {$j + 1}]]
                lset row $j [expr {[lindex $row $j] - $fr * $br + $fi * $bi}]
                lset row [expr {$j + 1}] [expr {[lindex $row [expr {$j + 1}]] - $fr * $bi - $fi * $br}]
            }
            lset rows $r $row
        }
    }
    set solutions {}
    for {set h 0} {$h < $m} {incr h} {
        set c [expr {2 * ($n + $h)}]
        set x [lrepeat [expr {2 * $n}] 0.0]
        for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
            set row [lindex $rows $r]
            set sr [lindex $row $c]
            set si [lindex $row [expr {$c + 1}]]
            for {set j [expr {$r + 1}]} {$j < $n} {incr j} {
                set ar [lindex $row [expr {2 * $j}]]
                set ai [lindex $row [expr {2 * $j + 1}]]
                set xr [lindex $x [expr {2 * $j}]]
                set xi [lindex $x [expr {2 * $j + 1}]]
                set sr [expr {$sr - $ar * $xr + $ai * $xi}]
                set si [expr {$si - $ar * $xi - $ai * $xr}]
            }
            set pr [lindex $row [expr {2 * $r}]]
            set pi_ [lindex $row [expr {2 * $r + 1}]]
            set d [expr {$pr * $pr + $pi_ * $pi_}]
            lset x [expr {2 * $r}] [expr {($sr * $pr + $si * $pi_) / $d}]
            lset x [expr {2 * $r + 1}] [expr {($si * $pr - $sr * $pi_) / $d}]
        }
        lappend solutions $x
    }
    return $solutions
}

# input-referred transfer (V/V) of each bias line at f, open loop, as {tail T fold T}: the output
# for 1 V on both gates of the line over the output for 1 V at inp
proc equations::line_transfer {op stage corner f} {
    remember line [list $op $stage $corner $f] { line_solve $op $stage $corner $f }
}
proc equations::line_solve {op stage corner f} {
    set input_out [dict get [network_solve [network $op $stage $corner 0 {} inp] $f] out]
    set result [dict create]
    foreach line {tail fold} {
        set line_out [dict get [network_solve [network $op $stage $corner 0 {} $line] $f] out]
        lassign [cdiv $line_out $input_out] re im
        dict set result $line [expr {hypot($re, $im)}]
    }
    return $result
}

# node voltages {re im} at f for 1 V on the driven column
proc equations::network_solve {network f} {
    set nodes [lindex $network 0]
    set x [gauss [network_rows $network $f] [llength $nodes]]
    set volts [dict create]
    foreach node $nodes {re im} $x { dict set volts $node [list $re $im] }
    return $volts
}

# Loop gain in unity feedback at f (complex {re im}) by Middlebrook's double injection at the
# inverting input, as the loop bench measures it: a source between out (x) and inn (y), first a
# voltage of 1 V, then a current of 1 A into inn through a source of 0 V that carries ie from x
# to y. With Tv = -v(x) / v(y) and Ti = -ie / (1 + ie), T = (Tv Ti - 1) / (Tv + Ti + 2), taken as
#   T = -(1 + ie (1 + Tv)) / (2 + Tv + ie (1 + Tv))
# which stays finite where inn draws nothing and ie = -1.
# X and Y name the probe's nodes: out and inn for the main loop, a booster's output and the gate
# that it drives for a local loop.
proc equations::loop_gain {network f {xnode out} {ynode inn}} {
    set nodes [lindex $network 0]
    set n [llength $nodes]
    set x [lsearch -exact $nodes $xnode]
    set y [lsearch -exact $nodes $ynode]
    if {$x < 0 || $y < 0} { error "the network has no node $xnode or $ynode to probe" }
    set base [network_rows $network $f]

    # the source's current, from x to y, is one more unknown; the voltage injection and the
    # current injection are two right-hand sides of one elimination
    set rows {}
    set k -1
    foreach row $base {
        incr k
        set sense [expr {$k == $x ? 1 : ($k == $y ? -1 : 0)}]
        set rhs [lrange $row end-1 end]
        set amps [list [expr {[lindex $rhs 0] + ($k == $y ? 1 : 0)}] [lindex $rhs 1]]
        lappend rows [concat [lrange $row 0 end-2] $sense 0.0 $rhs $amps]
    }
    set constraint [lrepeat [expr {2 * $n + 2}] 0.0]
    lset constraint [expr {2 * $y}] 1.0
    lset constraint [expr {2 * $x}] -1.0
    lappend rows [concat $constraint 1.0 0.0 0.0 0.0]
    set solutions [gauss_many $rows [expr {$n + 1}] 2]
    lassign $solutions voltage current
    set vx [lrange $voltage [expr {2 * $x}] [expr {2 * $x + 1}]]
    set vy [lrange $voltage [expr {2 * $y}] [expr {2 * $y + 1}]]
    set tv [cdiv [list [expr {-[lindex $vx 0]}] [expr {-[lindex $vx 1]}]] $vy]
    set ie [lrange $current end-1 end]
    lassign [cmul $ie [list [expr {1 + [lindex $tv 0]}] [lindex $tv 1]]] pr pi_
    set num [list [expr {-1 - $pr}] [expr {-$pi_}]]
    set den [list [expr {2 + [lindex $tv 0] + $pr}] [expr {[lindex $tv 1] + $pi_}]]
    return [cdiv $num $den]
}

# unity-gain frequency of the loop in unity feedback (Hz), its phase margin (deg) and each
# booster's unity-gain frequency, the pole of the node it holds and the doublet (Hz).
# RESPONSES may set a booster's {a0 cin} or {a0 fu cin} in place of its own network.
proc equations::loop {op stage corner {responses {}}} {
    variable pi
    set network [network $op $stage $corner 1 $responses]
    set first [gbw_first $op $stage $corner]
    set low [expr {$first / 100}]
    set high [expr {$first * 10}]
    foreach f [list $low $high] {
        lassign [loop_gain $network $f] re im
        lappend mags [expr {hypot($re, $im)}]
    }
    if {[lindex $mags 0] < 1 || [lindex $mags 1] > 1} { error "loop gain does not cross 1 between $low and $high Hz" }

    lassign [crossing [list loop_gain $network] $low $high {*}$mags] ugf re im
    set result [dict create ugf $ugf pm [expr {180 + atan2($im, $re) * 180 / $pi}] boosters {}]

    # each booster's own unity-gain frequency, against the pole of the node that it holds
    lassign $network nodes - c boosters
    foreach entry $boosters {
        lassign $entry which - - held response
        if {![dict exists $response network]} { continue }

        # the booster's own unity-gain frequency with the cascode's gate as its load
        set cas [small [dict get $op points [dict get {boost_p pcas2 boost_n ncas2} $which]] $corner]
        set response [booster $stage $corner $which [dict get $cas cgg]]
        set fu [booster_unity $response]
        set k [lsearch -exact $nodes $held]
        set node [expr {([dict get $cas gm] + [dict get $cas gmb]) / (2 * $pi * [lindex $c $k $k])}]
        set a0 [dict get $response a0]
        set eta [expr {[dict get $cas gmb] / [dict get $cas gm]}]
        dict set result boosters $which [dict create fu $fu ratio [expr {$fu / $ugf}] node $node \
                                             doublet [doublet $fu $a0 $eta] a0 $a0]
    }
    return $result
}

# doublet of a boosted cascode (Hz): the booster's pole fu / A0 lifted by the local loop
# through a cascode of gmb / gm = eta
proc equations::doublet {fu a0 eta} {
    foreach {name value} [list fu $fu a0 $a0 eta $eta] {
        if {![string is double -strict $value] || $value < 0} { error "doublet: $name is not a figure ($value)" }
    }
    if {$a0 == 0} { error "doublet: a0 is zero" }
    return [expr {$fu / $a0 * (1 + $a0 / (1 + $eta))}]
}

# ---------------------------------------------------------------- whole band

# the reciprocal {re im} of a complex gain, for a crossing of 1 from below
proc equations::inverse {gain f} {
    return [cdiv {1.0 0.0} [{*}$gain $f]]
}

# phase (deg) of {re im} turned by whole turns to lie nearest NEAR
proc equations::phase_near {value near} {
    variable pi
    lassign $value re im
    set p [expr {atan2($im, $re) * 180 / $pi}]
    return [expr {$p + 360 * round(($near - $p) / 360.0)}]
}

# |gain| at f of the command prefix GAIN
proc equations::magnitude {gain f} {
    lassign [{*}$gain $f] re im
    return [expr {hypot($re, $im)}]
}

# Whole-band figures of a loop gain. GAIN, a command prefix, gives {re im} at f; it is sampled
# at PER_DECADE points a decade from LOW to HIGH (Hz) with its phase unwrapped from the first
# sample, which a loop of negative feedback starts near 0 deg. Returns a dict:
#   crossings  every crossing of 1 as {f phase sense}, sense down or up, refined by regula falsi
#   count      the number of crossings
#   ugf pm     the first crossing and 180 deg plus its phase
#   gm_db gm_f the gain margin: minus the greatest |T| (dB) where the phase passes an odd multiple
#              of 180 deg, and where; with no such point in the band, minus |T| at HIGH and an
#              empty gm_f. A loop whose phase starts near 0 deg passes -180 deg first at its phase
#              crossover, below the first crossing of 1 where the phase margin is negative.
#   peak_db peak_f  the greatest local maximum of |T| above the first crossing (dB), empty if |T|
#              has none there
# A loop that never crosses 1 in the band is an error.
proc equations::band {gain low high {per_decade 10}} {
    foreach {name value} [list low $low high $high] {
        if {![string is double -strict $value] || $value <= 0} { error "band: $name '$value' is no frequency" }
    }
    if {$high <= $low} { error "band: high $high Hz is not above low $low Hz" }
    if {![string is integer -strict $per_decade] || $per_decade < 1} { error "band: '$per_decade' points a decade" }
    set n [expr {int(ceil(log10($high / $low) * $per_decade - 1e-9))}]
    set fs {}
    set mags {}
    set phases {}
    for {set k 0} {$k <= $n} {incr k} {
        set f [expr {$k == $n ? $high : $low * ($high / $low) ** (double($k) / $n)}]
        set value [{*}$gain $f]
        lappend fs $f
        lappend mags [expr {hypot([lindex $value 0], [lindex $value 1])}]
        lappend phases [phase_near $value [expr {$k ? [lindex $phases end] : 0.0}]]
    }

    # crossings of 1
    set crossings {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [lrange $fs $k $k+1] f0 f1
        lassign [lrange $mags $k $k+1] m0 m1
        if {($m0 >= 1) == ($m1 >= 1)} { continue }
        if {$m0 >= 1} {
            set f [lindex [crossing $gain $f0 $f1 $m0 $m1] 0]
            set sense down
        } else {
            set f [lindex [crossing [list equations::inverse $gain] $f0 $f1 [expr {1 / $m0}] [expr {1 / $m1}]] 0]
            set sense up
        }
        lappend crossings [list $f [phase_near [{*}$gain $f] [lindex $phases $k]] $sense]
    }
    if {![llength $crossings]} { error "loop gain does not cross 1 between $low and $high Hz" }
    lassign [lindex $crossings 0] ugf phase
    set result [dict create crossings $crossings count [llength $crossings] ugf $ugf pm [expr {180 + $phase}]]

    # gain margin: each pass of the phase through an odd multiple of 180 deg, found by
    # bisection in log f to 1e-4 of the frequency
    set worst ""
    for {set k 0} {$k < $n} {incr k} {
        lassign [lrange $fs $k $k+1] f0 f1
        lassign [lrange $phases $k $k+1] p0 p1
        if {$p0 == $p1} { continue }
        set top [expr {max($p0, $p1)}]
        for {set c [expr {180 * (2 * floor(($top - 180) / 360.0) + 1)}]} {$c >= min($p0, $p1)} {set c [expr {$c - 360}]} {
            set a $f0
            set b $f1
            while {$b > $a * (1 + 1e-4)} {
                set mid [expr {sqrt($a * $b)}]
                set p [phase_near [{*}$gain $mid] [expr {$p0 + ($p1 - $p0) * log($mid / $f0) / log($f1 / $f0)}]]
                if {($p0 - $c) * ($p - $c) > 0} { set a $mid } else { set b $mid }
            }
            set f [expr {sqrt($a * $b)}]
            lassign [{*}$gain $f] re im
            set m [expr {hypot($re, $im)}]
            if {$worst eq "" || $m > [lindex $worst 1]} { set worst [list $f $m] }
        }
    }
    if {$worst eq ""} {
        dict set result gm_db [expr {-[db [lindex $mags end]]}]
        dict set result gm_f ""
    } else {
        dict set result gm_db [expr {-[db [lindex $worst 1]]}]
        dict set result gm_f [lindex $worst 0]
    }

    # the greatest local maximum above the first crossing, refined by golden section in log f,
    # one new point a step
    set peak ""
    set r [expr {(sqrt(5) - 1) / 2}]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $fs $k] <= $ugf} { continue }
        set m [lindex $mags $k]
        if {$m < [lindex $mags $k-1] || $m < [lindex $mags $k+1]} { continue }
        set a [expr {log([lindex $fs $k-1])}]
        set b [expr {log([lindex $fs $k+1])}]
        set x1 [expr {$b - $r * ($b - $a)}]
        set x2 [expr {$a + $r * ($b - $a)}]
        set m1 [magnitude $gain [expr {exp($x1)}]]
        set m2 [magnitude $gain [expr {exp($x2)}]]
        while {$b - $a > 1e-4} {
            if {$m1 > $m2} {
                set b $x2
                set x2 $x1
                set m2 $m1
                set x1 [expr {$b - $r * ($b - $a)}]
                set m1 [magnitude $gain [expr {exp($x1)}]]
            } else {
                set a $x1
                set x1 $x2
                set m1 $m2
                set x2 [expr {$a + $r * ($b - $a)}]
                set m2 [magnitude $gain [expr {exp($x2)}]]
            }
        }
        set f [expr {exp(($a + $b) / 2)}]
        lassign [{*}$gain $f] re im
        set m [expr {max($m, hypot($re, $im))}]
        if {$peak eq "" || $m > [lindex $peak 1]} { set peak [list $f $m] }
    }
    dict set result peak_db [expr {$peak eq "" ? "" : [db [lindex $peak 1]]}]
    dict set result peak_f [expr {$peak eq "" ? "" : [lindex $peak 0]}]
    return $result
}

# loop gain at f of a probe from node X to node Y, with f last for equations::band
proc equations::probed_gain {network x y f} {
    return [loop_gain $network $f $x $y]
}

# Whole-band figures of the main loop in unity feedback and of each booster's local loop, the
# latter read by a probe between the booster's output and the gate that it drives with the main
# loop closed: {main BAND boost_p BAND boost_n BAND}, each as equations::band gives it, from LOW
# to HIGH (Hz) at PER_DECADE points a decade.
proc equations::stability {op stage corner {low 1e3} {high 1e10} {per_decade 10}} {
    set network [network $op $stage $corner 1]
    set result [dict create main [band [list equations::loop_gain $network] $low $high $per_decade]]
    dict for {which gate} [booster_gates $stage] {
        if {$gate eq "0"} { continue }
        set local [network $op $stage $corner 1 {} inp 1 $which]
        dict set result $which [band [list equations::probed_gain $local ${gate}x $gate] $low $high $per_decade]
    }
    return $result
}

# {re im} at f of a loop gain sampled as {f magnitude phase} rows (Hz, V/V, deg), rising in f:
# the magnitude interpolated in log f on a log scale and the phase linearly, so that
# equations::band reads a simulated loop as it reads the equation's. A frequency outside the
# rows is an error.
proc equations::sampled {rows f} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$f < $first * (1 - 1e-9) || $f > $last * (1 + 1e-9)} { error "sampled loop: $f Hz is outside $first to $last Hz" }
    set lo 0
    set hi [expr {[llength $rows] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $rows $mid 0] <= $f} { set lo $mid } else { set hi $mid }
    }
    lassign [lindex $rows $lo] f0 m0 p0
    lassign [lindex $rows $hi] f1 m1 p1
    set t [expr {min(1.0, max(0.0, log($f / $f0) / log($f1 / $f0)))}]
    set m [expr {exp(log($m0) + $t * (log($m1) - log($m0)))}]
    variable pi
    set p [expr {($p0 + $t * ($p1 - $p0)) * $pi / 180}]
    return [list [expr {$m * cos($p)}] [expr {$m * sin($p)}]]
}

# unity-gain frequency of the loop in unity feedback (Hz)
proc equations::gbw {op stage corner} {
    return [dict get [loop $op $stage $corner] ugf]
}

# the survey's 1 / (2 pi (R1 + R2) C) for the same capacitance (Hz)
proc equations::gbw_survey {op stage corner} {
    variable pi
    return [expr {[gm_survey $stage $corner] / (2 * $pi * [output_capacitance $op $stage $corner])}]
}

# ---------------------------------------------------------------- distortion

# second harmonic over the fundamental at a node of resistance R (ohm) and capacitance
# c0 + c1 v (F, F/V), driven by a current of amplitude I (A) at f (Hz): this project's
# Volterra result, and the survey's expression for the same drive
proc equations::hd2 {r c0 c1 current freq} {
    variable pi
    set w [expr {2 * $pi * $freq}]
    set vth [expr {$current * $r}]
    set a [expr {$w * $r * $c0}]
    set own [expr {$w * abs($c1) * $r * $vth / (2 * sqrt(1 + $a ** 2) * sqrt(1 + 4 * $a ** 2))}]
    set survey [expr {$vth * $pi * $r * abs($c1) * $freq * sqrt(1 + $a ** 2) / sqrt((1 + 4 * $a ** 2) ** 3)}]
    return [dict create hd2 $own survey $survey fund [expr {$vth / sqrt(1 + $a ** 2)}] c0 $c0 c1 $c1 r $r]
}

# HD2 at the amplifier's output for an output amplitude (V) at f: R = ro_up || ro_down
proc equations::hd2_output {op stage corner amplitude freq} {
    variable pi
    lassign [output_resistance $op $stage $corner] up down
    set r [parallel $up $down]
    lassign [output_node $op $stage $corner] c0 c1
    set a [expr {2 * $pi * $freq * $r * $c0}]
    set current [expr {$amplitude * sqrt(1 + $a ** 2) / $r}]
    return [hd2 $r $c0 $c1 $current $freq]
}

# ---------------------------------------------------------------- noise

# impedance magnitude at a node of resistance r and capacitance c at the noise frequency
proc equations::at_freq {r c} {
    variable pi
    variable noise_freq
    set w [expr {2 * $pi * $noise_freq}]
    return [expr {$r / sqrt(1 + ($w * $r * $c) ** 2)}]
}

# input-referred noise density terms at the noise frequency (V2/Hz); KIND model takes the
# table's gamma, floor takes no gamma under the shot-noise limit
proc equations::noise_terms {op stage corner {kind model}} {
    if {$kind ni {model floor}} { error "noise kind '$kind' is neither model nor floor" }
    set field [expr {$kind eq "model" ? "noise" : "noise_floor"}]
    set kt [thermal [dict get $corner temp]]
    set r [degeneration $stage $corner]
    set big_gm [gm $op $stage $corner]
    set terms [dict create]
    set pts [dict create]
    dict for {name p} [dict get $op points] { dict set pts $name [small $p $corner] }

    set eta [pair_eta [dict get $pts pair1] $stage]
    dict set terms resistor [expr {4 * $kt * $r * (1 + $eta) ** 2}]
    foreach side {1 2} {
        set p [dict get $pts pair$side]
        dict set terms pair$side [expr {[dict get $p $field] / [dict get $p gm] ** 2}]
        set t [dict get $pts tail$side]
        dict set terms tail$side [expr {[dict get $t $field] * ($r * (1 + $eta) / 2) ** 2}]
        set f [dict get $pts fold$side]
        dict set terms fold$side [expr {[dict get $f $field] / $big_gm ** 2}]
        set m [dict get $pts mirror$side]
        dict set terms mirror$side [expr {[dict get $m $field] / $big_gm ** 2}]
    }

    # cascodes: the share of their noise that leaves through the node below them
    set ap [boost_gain $stage $corner boost_p]
    foreach side {1 2} {
        set pc [dict get $pts pcas$side]
        set f [dict get $pts fold$side]
        set c [expr {[dict get $f cdd] + [dict get [dict get $pts pair$side] cdd] + [dict get $pc cgg]}]
        set z [at_freq [fold_impedance $op $stage $corner $side] $c]
        set gain [expr {$side == 2 ? $ap : 0}]
        set share [expr {1.0 / (1 + [dict get $pc gm] * (1 + $gain) * $z)}]
        dict set terms pcas$side [expr {[dict get $pc $field] * $share ** 2 / $big_gm ** 2}]
        if {$side == 2} { set zfold $z }
    }
    if {[dict exists $pts ncas1]} {
        set an [boost_gain $stage $corner boost_n]
        foreach side {1 2} {
            set nc [dict get $pts ncas$side]
            set m [dict get $pts mirror$side]
            set z [at_freq [ro $m] [expr {[dict get $m cdd] + [dict get $nc cgg]}]]
            set gain [expr {$side == 2 ? $an : 0}]
            set share [expr {1.0 / (1 + [dict get $nc gm] * (1 + $gain) * $z)}]
            dict set terms ncas$side [expr {[dict get $nc $field] * $share ** 2 / $big_gm ** 2}]
            if {$side == 2} { set zmirror $z }
        }
    }

    # boosters: their input noise moves the node that they hold
    foreach which {boost_p boost_n} {
        if {![dict exists $stage $which] || ![dict exists [dict get $stage $which] stage]} { continue }
        if {$which eq "boost_n" && ![info exists zmirror]} { error "booster N needs the nfet cascode it drives" }
        set z [expr {$which eq "boost_p" ? $zfold : $zmirror}]
        set inner [dict get $stage $which stage]
        set inner_op [stage_points $inner $corner [dict get $inner out]]
        set en2 [noise_total [noise_terms $inner_op $inner $corner $kind]]
        dict set terms $which [expr {$en2 / ($z * $big_gm) ** 2}]
    }

    # bias lines: common to both sides, so the output sees what the stage's two sides do not
    # cancel (the network's transfer of the line) and, as a budget, the two devices' difference,
    # sqrt(2) times one device's current mismatch
    if {[dict exists $stage bias_noise]} {
        variable noise_freq
        set line [dict get $stage bias_noise]
        set transfer [line_transfer $op $stage $corner $noise_freq]
        set sum 0.0
        foreach group {tail fold} {
            set p [dict get $pts ${group}1]
            set sigma [expr {sqrt(2) * [current_mismatch $p]}]
            set weight [expr {$group eq "tail" ? $r * (1 + $eta) / 2 : 1.0 / $big_gm}]
            set sum [expr {$sum + ([dict get $p gm] * $line * $sigma * $weight) ** 2}]
            dict set terms bias_$group [expr {([dict get $transfer $group] * $line) ** 2}]
        }
        dict set terms bias_mismatch $sum
    }
    return $terms
}

proc equations::noise_total {terms} {
    set sum 0.0
    dict for {name value} $terms { set sum [expr {$sum + $value}] }
    return $sum
}

# input noise density (V/rtHz) at the noise frequency
proc equations::noise {op stage corner {kind model}} {
    return [expr {sqrt([noise_total [noise_terms $op $stage $corner $kind]])}]
}

# ---------------------------------------------------------------- mismatch

# the kit's threshold matching constant of a device (V um): sigma = A / sqrt(W L)
proc equations::matching {device} {
    variable matching
    if {[info exists matching($device)]} { return $matching($device) }
    set path [file join [file dirname [decks::kit_lib]] continuous models_global.spice]
    if {![file readable $path]} { error "no kit file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp "\\n\\+\\s*sw_mm_vth0_sky130_fd_pr__$device\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        error "$path: no matching constant sw_mm_vth0_sky130_fd_pr__$device"
    }
    set matching($device) $value
    return $value
}

# sigma of one device's threshold (V), with W and L in um as the kit's formula takes them
proc equations::vth_sigma {p} {
    return [expr {[matching [dict get $p device]] / sqrt([dict get $p width] * 1e6 * [dict get $p l])}]
}

# sigma of one device's current over its current
proc equations::current_mismatch {p} {
    return [expr {[dict get $p gm] / [dict get $p current] * [vth_sigma $p]}]
}

# input-referred shift (V/V) of a gate step on one device of each group, or on a booster's
# input: the pair as it is, the tails through R (1 + eta) / 2, the folding sources and the mirror
# through 1 / Gm, a cascode through its source node and its booster's loop, a booster through the
# node that it holds
proc equations::offset_sensitivity {op stage corner} {
    set r [degeneration $stage $corner]
    set big_gm [gm $op $stage $corner]
    set pts [dict get $op points]
    set eta [pair_eta [dict get $pts pair1] $stage]
    set sense [dict create pair 1.0]
    dict set sense tail [expr {[dict get $pts tail1 gm] * $r * (1 + $eta) / 2}]
    foreach group {fold mirror} {
        dict set sense $group [expr {[dict get $pts ${group}1 gm] / $big_gm}]
    }
    set zf [fold_impedance $op $stage $corner 2]
    set ap [boost_gain $stage $corner boost_p]
    dict set sense pcas [expr {1.0 / ((1 + $ap) * $zf * $big_gm)}]
    set zm [ro [dict get $pts mirror2]]
    if {[dict exists $pts ncas2]} {
        set an [boost_gain $stage $corner boost_n]
        dict set sense ncas [expr {1.0 / ((1 + $an) * $zm * $big_gm)}]
    }
    foreach which {boost_p boost_n} z [list $zf $zm] {
        if {[dict exists $stage $which]} { dict set sense $which [expr {1.0 / ($z * $big_gm)}] }
    }
    return $sense
}

# input-referred offset sigma of each source (V) and the systematic offset (V)
proc equations::offset_terms {op stage corner} {
    set big_gm [gm $op $stage $corner]
    set pts [dict get $op points]
    set sense [offset_sensitivity $op $stage $corner]
    set terms [dict create]

    # two devices of a group differ by sqrt(2) of one device's sigma
    set two [expr {sqrt(2)}]
    foreach {group device} {pair pair1 tail tail1 fold fold1 mirror mirror1 pcas pcas2 ncas ncas2} {
        if {![dict exists $sense $group]} { continue }
        dict set terms $group [expr {$two * [vth_sigma [dict get $pts $device]] * [dict get $sense $group]}]
    }

    # No DC current flows in R1 + R2 at balance with split tails, so I dR adds nothing.
    dict set terms resistor 0.0

    # boosters: an input offset moves the held node by itself
    set systematic 0.0
    foreach which {boost_p boost_n} {
        if {![dict exists $stage $which] || ![dict exists [dict get $stage $which] stage]} { continue }
        set inner [dict get $stage $which stage]
        set inner_op [stage_points $inner $corner [dict get $inner out]]
        lassign [offset $inner_op $inner $corner] inner_sigma inner_systematic
        dict set terms $which [expr {$inner_sigma * [dict get $sense $which]}]
        set systematic [expr {$systematic + $inner_systematic * [dict get $sense $which]}]
    }

    # A stage with an unboosted simple mirror sees its two mirror drains apart.
    if {![dict exists $pts ncas2]} {
        set m1 [dict get $pts mirror1]
        set m2 [dict get $pts mirror2]
        set step [expr {[dict get $m2 vds] - [dict get $m1 vds]}]
        set systematic [expr {$systematic + $step * [dict get $m2 gds] / $big_gm}]
    }
    return [list $terms $systematic]
}

# {sigma systematic} of the input offset (V)
proc equations::offset {op stage corner} {
    lassign [offset_terms $op $stage $corner] terms systematic
    set sum 0.0
    dict for {name value} $terms { set sum [expr {$sum + $value ** 2}] }
    return [list [expr {sqrt($sum)}] $systematic]
}

# mean plus and minus three sigma, the larger magnitude (V)
proc equations::offset_3sigma {op stage corner} {
    lassign [offset $op $stage $corner] sigma systematic
    return [expr {abs($systematic) + 3 * $sigma}]
}

# ---------------------------------------------------------------- bias

# Solves f(I) = 0 by bisection on a log scale between low and high (A).
proc equations::solve {name low high script} {
    set f_low [uplevel 1 [list apply [list I $script] $low]]
    set f_high [uplevel 1 [list apply [list I $script] $high]]
    if {$f_low * $f_high > 0} { error "$name: no solution between $low and $high A" }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {sqrt($low * $high)}]
        set f_mid [uplevel 1 [list apply [list I $script] $mid]]
        if {$f_mid * $f_low > 0} { set low $mid; set f_low $f_mid } else { set high $mid; set f_high $f_mid }
        if {$high / $low < 1 + 1e-7} { break }
    }
    return [expr {sqrt($low * $high)}]
}

# PTAT loop: VGS3 (diode, source on vss) = VGS4 + I R, M4's body on vss (A)
#   cell: device l w a3 a4 vd4 res, with a3 and a4 the fingers of M3 and M4, and m3, the
#   current of M3 over that of M4 (1 unless given)
proc equations::ptat {cell corner} {
    foreach key {device l w a3 a4 vd4 res} {
        if {![dict exists $cell $key]} { error "PTAT cell has no $key" }
    }
    set m3 1.0
    dict with cell {}
    set r [resistance $corner $res]
    set script {
        upvar 1 device device l l w w a3 a3 a4 a4 vd4 vd4 r r corner corner m3 m3
        set vr [expr {$I * $r}]
        set d3 [dict create device $device l $l w $w nf $a3 current [expr {$I * $m3}]]
        set d4 [dict create device $device l $l w $w nf $a4 current $I]
        set vgs3 0.3
        for {set k 0} {$k < 20} {incr k} { set vgs3 [dict get [equations::point M3 $d3 $corner $vgs3 0] vgs] }
        set vgs4 [dict get [equations::point M4 $d4 $corner [expr {$vd4 - $vr}] $vr] vgs]
        expr {$vgs3 - $vgs4 - $vr}
    }
    # M4's source may rise to the grid's VSB end and must leave M4 0.1 V of VDS
    set axis [dict get [lookup::axes [handle $device $corner] $w] vsb]
    set high [expr {min([lindex $axis end], $vd4 - 0.1) / $r}]
    set current [solve ptat [expr {$high * 1e-3}] $high $script]
    set ut [ut [dict get $corner temp]]
    return [dict create current $current r $r closed [expr {$ut * log(double($a4) / $a3) / $r}]]
}

# VGS over R6: I = VGS6(I) / R6 (A)
#   cell: device l w a6 vd6 res, and m6, the current of M6 over that of R6 (1 unless given)
proc equations::vgs_r {cell corner} {
    foreach key {device l w a6 vd6 res} {
        if {![dict exists $cell $key]} { error "VGS/R cell has no $key" }
    }
    set m6 1.0
    dict with cell {}
    set r [resistance $corner $res]
    set script {
        upvar 1 device device l l w w a6 a6 vd6 vd6 r r corner corner m6 m6
        set d6 [dict create device $device l $l w $w nf $a6 current [expr {$I * $m6}]]
        expr {[dict get [equations::point M6 $d6 $corner $vd6 0] vgs] - $I * $r}
    }
    set current [solve vgs_r [expr {0.05 / $r}] [expr {1.0 / $r}] $script]
    return [dict create current $current r $r vgs [expr {$current * $r}]]
}

# the sum k_ptat I_ptat + k_vgs I_vgs at each temperature of a corner's process, and the
# ratio k_ptat / k_vgs that makes it equal at the two ends of the range
proc equations::bias_flat {ptat_cell vgs_cell corner temps} {
    set ptat {}
    set vgs {}
    foreach temp $temps {
        set c [dict replace $corner temp $temp]
        lappend ptat [dict get [ptat $ptat_cell $c] current]
        lappend vgs [dict get [vgs_r $vgs_cell $c] current]
    }
    set rise_ptat [expr {[lindex $ptat end] - [lindex $ptat 0]}]
    set rise_vgs [expr {[lindex $vgs end] - [lindex $vgs 0]}]
    if {$rise_ptat <= 0 || $rise_vgs >= 0} {
        error "bias: the PTAT current must rise and the VGS/R current fall with temperature\
            ([format %.3g $rise_ptat] and [format %.3g $rise_vgs] A)"
    }
    return [dict create ratio [expr {-$rise_vgs / $rise_ptat}] ptat $ptat vgs $vgs temps $temps]
}

# ---------------------------------------------------------------- whole amplifier

# currents of a stage scaled by a factor
proc equations::scaled_stage {stage factor} {
    foreach key {ipair ibranch} {
        dict set stage $key [expr {[dict get $stage $key] * $factor}]
    }
    return $stage
}

# The bias cell sets its currents on a res_xhigh_po, so every current moves with the resistance
# of the corner against tt at 27 C (design review V4). A design whose bias group says follow 1
# takes the sized core's summed current against tt_27 instead (tcl/bias.tcl, design review D2).
proc equations::bias_scale {design corner} {
    if {[dict exists $design bias follow] && [dict get $design bias follow]} {
        return [bias::scale [dict get $design bias core] $corner]
    }
    set res [dict get $design bias res]
    set nominal [dict replace $corner process tt temp 27]
    return [expr {[resistance $nominal $res] / [resistance $corner $res]}]
}

# Main stage with its boosters placed at the corner: inputs on the held nodes, outputs on the gates
# of the output cascodes that they drive. Those gates are taken from the output cascodes' own
# points at out = Vref, because their VDS differs from the diode side's and moves VGS by about
# 20 mV (design review E20).
proc equations::placed {design corner} {
    set scale [bias_scale $design $corner]
    set vdd [dict get $corner vdd]
    set main [scaled_stage [dict replace [dict get $design main] vdd $vdd] $scale]
    # the compensation capacitors, cap_mim_m3_1 plates, go in F at the corner
    if {[dict exists $main cout]} {
        dict set main cout [plate $corner [dict get $main cout] "main: the output's compensation capacitor"]
    }
    set op [stage_points $main $corner [dict get $main vin]]
    set points [dict get $op points]
    foreach which {boost_p boost_n} {
        if {![dict exists $design $which]} { continue }
        set inner [scaled_stage [dict replace [dict get $design $which] vdd $vdd] $scale]
        if {$which eq "boost_p"} {
            dict set inner vin [dict get $main vfold]
            dict set inner out [expr {[dict get $main vfold] - [dict get $points pcas2 vgs]}]
        } else {
            if {![dict exists $points ncas2]} { error "booster N needs the nfet cascode it drives" }
            dict set inner vin [expr {$vdd - [dict get $main vmirror]}]
            dict set inner out [expr {$vdd - [dict get $main vmirror] - [dict get $points ncas2 vgs]}]
        }
        if {[dict exists $inner cc]} {
            dict set inner cc [plate $corner [dict get $inner cc] "$which: the compensation capacitor"]
        }
        dict set inner label $which
        dict set main $which [dict create stage $inner]
    }
    return [list $main $scale]
}

# The ten bias lines of the amplifier at a corner (V from vss), as the bias cell must give them
# with out at Vref: the main stage's bias_tail, bias_fold, bias_pcas and bias_ncas, and each
# booster's tail, fold and cascode gates (bp_* and bn_*). Booster N is described from vdd, so its
# gates are turned back.
proc equations::bias_lines {design corner} {
    lassign [placed $design $corner] main
    set vdd [dict get $corner vdd]
    set gates [dict get [stage_points $main $corner [dict get $main vin]] gates]
    set lines [dict create]
    foreach group {tail fold pcas ncas} { dict set lines bias_$group [dict get $gates $group] }
    foreach {which prefix} {boost_p bp boost_n bn} {
        if {![dict exists $main $which]} { continue }
        set inner [dict get $main $which stage]
        set inner_gates [dict get [stage_points $inner $corner [dict get $inner out]] gates]
        foreach {group line} {tail tail fold fold pcas cas} {
            set volts [dict get $inner_gates $group]
            if {$which eq "boost_n"} { set volts [expr {$vdd - $volts}] }
            dict set lines ${prefix}_$line $volts
        }
    }
    return $lines
}

# The whole-band figures of a design at a corner (equations::stability over stability_band):
# band, the dict of the three loops; crossings, gm_db and peak_db of the main loop; local_pm,
# each booster's local-loop phase margin (deg), and local_ugf, its first crossing (Hz).
proc equations::whole_band {design corner} {
    variable stability_band
    lassign [placed $design $corner] main
    set op [stage_points $main $corner [dict get $main vin]]
    set band [stability $op $main $corner {*}$stability_band]
    set locals [dict remove $band main]
    return [dict create band $band crossings [dict get $band main count] gm_db [dict get $band main gm_db] \
                peak_db [dict get $band main peak_db] \
                local_pm [dict map {which b} $locals { dict get $b pm }] \
                local_ugf [dict map {which b} $locals { dict get $b ugf }]]
}

# every figure of the equation layer for one design at one corner; WHOLE adds the figures of
# equations::whole_band
proc equations::amplifier {design corner {whole 1}} {
    lassign [placed $design $corner] main scale
    set vref [dict get $main vin]
    set low [expr {$vref - [dict get $design swing_low]}]
    set high [expr {$vref + [dict get $design swing_high]}]

    # headroom of the main stage over the output range and of each booster at its output
    set slack [headroom $main $corner [list $low $vref $high]]
    foreach which {boost_p boost_n} {
        if {![dict exists $main $which]} { continue }
        set inner [dict get $main $which stage]
        dict for {name entry} [headroom $inner $corner [list [dict get $inner out]]] {
            dict set slack $which.$name $entry
        }
    }
    set op [stage_points $main $corner $vref]
    set op_low [stage_points $main $corner $low]
    set boosts {}
    foreach which {boost_p boost_n} {
        if {[dict exists $main $which]} { lappend boosts [boost_gain $main $corner $which] }
    }
    lassign [offset $op $main $corner] sigma systematic
    set loop [loop $op $main $corner]
    set current [expr {2 * ([dict get $main ipair] + [dict get $main ibranch])}]
    foreach which {boost_p boost_n} {
        if {![dict exists $main $which]} { continue }
        set inner [dict get $main $which stage]
        set current [expr {$current + 2 * ([dict get $inner ipair] + [dict get $inner ibranch])}]
    }
    set current [expr {$current + [dict get $design bias current] * $scale}]
    return [dict create \
        slack $slack least [least $slack] gm [gm $op $main $corner] \
        gbw [dict get $loop ugf] pm [dict get $loop pm] loop_boosters [dict get $loop boosters] gbw_first [gbw_first $op $main $corner] gbw_survey [gbw_survey $op $main $corner] \
        gain_db [db [dc_gain $op $main $corner]] gain_low_db [db [dc_gain $op_low $main $corner]] \
        boost_db [lmap a $boosts { db $a }] \
        noise [noise $op $main $corner model] noise_floor [noise $op $main $corner floor] \
        offset_sigma $sigma offset_systematic $systematic \
        offset_3sigma [expr {abs($systematic) + 3 * $sigma}] \
        hd2 [dict get [hd2_output $op $main $corner 0.1 1e6] hd2] \
        current $current scale $scale r [degeneration $main $corner] gates [dict get $op gates] \
        {*}[expr {$whole ? [whole_band $design $corner] : {}}]]
}

# {corner value} of the greatest (max) or least (min) figure over corners; ties keep the first
proc equations::worst {results key sense} {
    if {$sense ni {max min}} { error "sense must be max or min, not '$sense'" }
    set best {}
    dict for {name figures} $results {
        if {![dict exists $figures $key]} { error "corner $name has no figure $key" }
        set value [dict get $figures $key]
        if {![string is double -strict $value]} { error "corner $name: $key '$value' is no number" }
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1])
                        || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} { error "no corner to compare" }
    return $best
}

source [file join [file dirname [file normalize [info script]]] bias.tcl]
