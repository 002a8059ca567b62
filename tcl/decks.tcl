# ------------------------------------------------------------------------------
# decks.tcl    ngspice control decks of the device and passive tables
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval decks {

    # ---------------------------------------------------------------- devices

    # Every instance is one finger (nf 1) of one width; the reader scales by nf and m. The
    # widths sit one in each of the kit's width bins from about 1 um up (decks::check_widths).
    # The native's last bin ends at lmax 9.0799999e-7, so 0.908 um finds no model and 0.9 um
    # is its longest length.
    # device         prefix  sign  lengths (um)                              widths (um)       VGS from (V)
    variable devices {
        nfet_01v8_lvt  n      1    {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}  {1.5 4 6 10}      0
        pfet_01v8_lvt  p     -1    {0.35 0.5 0.75 1 1.5 2 3 4}                 {1.5 4 6 10}      0
        nfet_03v3_nvt  h      1    {0.5 0.6 0.7 0.8 0.9}                       {0.55 0.84 2 10}  -0.4
    }

    # ---------------------------------------------------------------- corners and axes

    variable processes {tt ss ff sf fs}
    variable supplies  {1.08 1.2 1.32}
    variable temps     {-40 27 85}

    # passive pairing of the sign-off corners
    variable pairing   {tt typical ss high ff low sf typical fs typical}

    # 20 mV divides all three supplies and the native's -0.4 V start, so every sweep ends on VDD.
    variable vgs_step   0.02
    variable vsb_grid   {0 0.1 0.2 0.3 0.4 0.5 0.6}

    # small-signal sub-grid: .noise and .ac points
    # The small-signal points cost most of a run, so the 1.08 and 1.32 V corners, which no
    # sign-off corner uses, take them every 80 mV of VGS instead of every 40 mV.
    variable noise_step {0.04 0.08}
    variable noise_vsb  {0 0.2 0.4 0.6}
    variable noise_freq {1e3 1e6}
    variable ac_freq    1e6

    # ---------------------------------------------------------------- passives

    variable res_widths  {0p35 0p69 1p41 2p85 5p73}
    variable res_lengths {5 10 20}
    variable res_volts   0.1
    variable cap_sizes   {{10 10} {20 20} {10 40}}

    variable boltzmann 1.380649e-23
}

# ---------------------------------------------------------------- names

proc decks::kit_lib {} {
    foreach var {PDK_ROOT PDK} {
        if {![info exists ::env($var)]} { error "$var is not set" }
    }
    set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "no model library $lib" }
    return $lib
}

proc decks::vdd_label {vdd} {
    return [string map {. v} [format %g $vdd]]
}

proc decks::corners {} {
    variable processes
    variable supplies
    set names {}
    foreach process $processes {
        foreach vdd $supplies { lappend names ${process}_[vdd_label $vdd] }
    }
    return $names
}

# {process vdd} of a corner name such as ss_1v08
proc decks::parse_corner {name} {
    variable supplies
    if {$name ni [corners]} {
        error "unknown corner '$name' (known: [join [corners] {, }])"
    }
    lassign [split $name _] process label
    foreach vdd $supplies {
        if {[vdd_label $vdd] eq $label} { return [list $process $vdd] }
    }
}

proc decks::device_names {} {
    variable devices
    set names {}
    foreach {name prefix sign lengths widths start} $devices { lappend names $name }
    return $names
}

# dict of one device: prefix sign lengths widths start
proc decks::device {name} {
    variable devices
    foreach {dev prefix sign lengths widths start} $devices {
        if {$dev eq $name} {
            return [dict create prefix $prefix sign $sign lengths $lengths widths $widths start $start]
        }
    }
    error "unknown device '$name' (known: [join [device_names] {, }])"
}

# ---------------------------------------------------------------- width bins

# the kit's fet model file, as the tt section includes it
proc decks::fet_models {} {
    foreach line [split [section tt] \n] {
        if {[regexp {^\.include\s+(\S*/models_fet\.spice)$} $line -> path]} { return $path }
    }
    error "the kit's tt section includes no models_fet.spice"
}

# {text body} of a kit model file and of the subcircuit sky130_fd_pr__DEVICE in it, from its
# .subckt line to its .ends
proc decks::subcircuit {device path} {
    if {![file readable $path]} { error "no kit model file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -indices "\n\\.subckt\\s+sky130_fd_pr__$device\\s" $text where]} {
        error "$path: no subcircuit sky130_fd_pr__$device"
    }
    return [list $text [string range $text [lindex $where 0] [string first "\n.ends" $text [lindex $where 1]]]]
}

# Model bins of a device as {lmin lmax wmin wmax} in um: the subcircuit sky130_fd_pr__DEVICE
# names its BSIM4 model, and each card MODEL.k of the file carries one bin.
proc decks::bins {device {path ""}} {
    variable bin_cache
    if {$path eq ""} { set path [fet_models] }
    if {[info exists bin_cache($path,$device)]} { return $bin_cache($path,$device) }
    lassign [subcircuit $device $path] text body
    if {![regexp -line {^[Mm]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $body -> model]} {
        error "$path: subcircuit sky130_fd_pr__$device names no model"
    }
    set bins {}
    set from 0
    while {[regexp -indices -start $from "\n\\.model\\s+[string map {. \\.} $model]\\.\\d+\\s" $text where]} {
        set from [lindex $where 1]
        set end [string first "\n.model" $text $from]
        set card [string range $text $from [expr {$end < 0 ? "end" : $end}]]
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value] || ![string is double -strict $value]} {
                error "$path: a card of $model has no number for $key"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} { error "$path: no model card $model.k of sky130_fd_pr__$device" }
    set bin_cache($path,$device) $bins
    return $bins
}

# width bins {wmin wmax} (um) at length L (um), lmin <= L < lmax as ngspice picks them
proc decks::width_bins {bins l} {
    set list {}
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l < $lmax - 1e-9} { lappend list [list $wmin $wmax] }
    }
    return [lsort -real -index 0 $list]
}

# Each width lies inside one width bin at every length, at least 1 nm from its edges, no two
# widths share a bin, and every bin between the narrowest and the widest width holds one.
# Returns the bins {wmin wmax} that hold the widths.
proc decks::check_widths {device widths lengths bins} {
    if {[llength $widths] == 0} { error "$device: no table width" }
    foreach w $widths {
        if {![string is double -strict $w] || $w <= 0} { error "$device: width '$w' is no positive number" }
    }
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        if {$high <= $low} { error "$device: widths [join $widths {, }] um do not rise" }
    }
    set held {}
    foreach l $lengths {
        set spans [width_bins $bins $l]
        if {[llength $spans] == 0} { error "$device: no model bin at L $l um" }
        set used {}
        foreach w $widths {
            set found {}
            foreach span $spans {
                lassign $span wmin wmax
                foreach edge $span {
                    if {abs($w - $edge) < 1e-3} {
                        error "$device: width $w um lies on the bin edge [format %g $edge] um (L $l um)"
                    }
                }
                if {$w > $wmin && $w < $wmax} { set found $span }
            }
            if {$found eq ""} { error "$device: width $w um lies in no model bin (L $l um)" }
            if {$found in $used} {
                error "$device: two widths share the bin [format %g [lindex $found 0]] to\
                    [format %g [lindex $found 1]] um (L $l um)"
            }
            lappend used $found
        }
        foreach span $spans {
            lassign $span wmin wmax
            if {$span ni $used && $wmax > [lindex $widths 0] && $wmin < [lindex $widths end]} {
                error "$device: the bin [format %g $wmin] to [format %g $wmax] um holds no table width (L $l um)"
            }
        }
        if {$held eq ""} { set held $used }
    }
    return $held
}

# the width bins of a device's table widths, read from the kit
proc decks::table_bins {device} {
    set dev [device $device]
    return [check_widths $device [dict get $dev widths] [dict get $dev lengths] [bins $device]]
}

# ---------------------------------------------------------------- threshold term in the width

# Statements of a SPICE text as {line text}: continuation lines joined, comment lines and
# trailing ; comments dropped, and names folded to lower case as ngspice reads them.
proc decks::statements {text} {
    set list {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {;.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $list] == 0} { error "line $number continues no statement" }
            lset list end 1 "[lindex $list end 1] [string range $line 1 end]"
            continue
        }
        lappend list [list $number $line]
    }
    return $list
}

# name = value pairs of a .param statement or an instance line, each value as written up to the
# next name = at the top level of its braces, quotes and parentheses
proc decks::assignments {text where} {
    set starts {}
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set k 0} {$k < $length} {incr k} {
        set c [string index $text $k]
        if {$c eq "'"} { set quoted [expr {!$quoted}]; continue }
        if {$quoted} { continue }
        if {$c in {( \{}} { incr depth; continue }
        if {$c in {) \}}} { incr depth -1; continue }
        if {$depth == 0 && [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} [string range $text $k end] all name]
                && ($k == 0 || [regexp {\s} [string index $text [expr {$k - 1}]]])} {
            lappend starts $k [string length $all] [string tolower $name]
            incr k [expr {[string length $all] - 1}]
        }
    }
    if {$depth != 0 || $quoted} { error "$where: unbalanced braces, parentheses or quotes in '$text'" }
    if {[llength $starts] == 0 || [string trim [string range $text 0 [expr {[lindex $starts 0] - 1}]]] ne ""} {
        error "$where: garbled assignment in '$text'"
    }
    set pairs {}
    foreach {k size name} $starts {next - -} [concat [lrange $starts 3 end] [list $length 0 {}]] {
        set value [string trim [string range $text [expr {$k + $size}] [expr {$next - 1}]]]
        if {$value eq ""} { error "$where: $name has no value" }
        lappend pairs $name $value
    }
    return $pairs
}

# Top-level .param definitions of a file, outside its subcircuits: {name {value where} ...}
proc decks::file_params {path} {
    variable param_cache
    if {[info exists param_cache($path)]} { return $param_cache($path) }
    if {![file readable $path]} { error "no kit file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set defs {}
    set depth 0
    foreach statement [statements $text] {
        lassign $statement number line
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".subckt"} { incr depth; continue }
        if {$word eq ".ends"} { incr depth -1; continue }
        if {$depth > 0 || $word ne ".param"} { continue }
        foreach {name value} [assignments [string range $line 6 end] $path:$number] {
            lappend defs $name [list $value $path:$number]
        }
    }
    set param_cache($path) $defs
    return $defs
}

# Global parameters of a deck header: its own .param lines and the top-level .param lines of
# every file it includes, {name {{value where} ...}}; a name may be given more than once
proc decks::header_params {text {where "deck header"}} {
    set params [dict create]
    foreach statement [statements $text] {
        lassign $statement number line
        if {[regexp -nocase {^\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))\s*$} $line -> double single plain]} {
            set defs [file_params "$double$single$plain"]
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            set defs {}
            foreach {name value} [assignments $body $where] {
                lappend defs $name [list $value $where]
            }
        } elseif {[regexp -nocase {^\.(lib|inc)} $line]} {
            error "$where: '$line' is not read, only .include and .param"
        } else {
            continue
        }
        foreach {name def} $defs { dict lappend params $name $def }
    }
    return $params
}

# Global parameters of a process section with its passive files swapped, as header_params
proc decks::section_params {process {res typical} {cap typical}} {
    variable section_cache
    set key [list $process $res $cap]
    if {[info exists section_cache($key)]} { return $section_cache($key) }
    set where "section $process"
    if {$res ne "typical" || $cap ne "typical"} { append where " (res $res, cap $cap)" }
    set section_cache($key) [header_params [section $process $res $cap] $where]
    return $section_cache($key)
}

# The kit's threshold term of a device: the subcircuit sky130_fd_pr__DEVICE passes delvto to its
# BSIM4 model, an expression in its w (all fingers, um), l and nf and in the section's
# parameters. Returns {type nmos|pmos delvto TEXT params {name value ...}}, params being the
# subcircuit's own.
proc decks::vth_term {device {path ""}} {
    variable term_cache
    if {$path eq ""} { set path [fet_models] }
    if {[info exists term_cache($path,$device)]} { return $term_cache($path,$device) }
    lassign [subcircuit $device $path] text body
    set params {}
    set delvto ""
    set model ""
    foreach statement [lrange [statements $body] 1 end] {
        lassign $statement number line
        set where "$path: sky130_fd_pr__$device"
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assigned]} {
            lappend params {*}[assignments $assigned $where]
        } elseif {[regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line -> model assigned]} {
            set pairs [assignments $assigned $where]
            if {![dict exists $pairs delvto]} { error "$where passes no delvto to its model" }
            set delvto [string trim [dict get $pairs delvto] "{}'"]
        }
    }
    if {$model eq ""} { error "$path: subcircuit sky130_fd_pr__$device names no model" }
    if {![regexp -nocase "\n\\.model\\s+[string map {. \\.} $model]\\.\\d+\\s+(nmos|pmos)\\s" $text -> type]} {
        error "$path: no model card $model.k of type nmos or pmos"
    }
    set term_cache($path,$device) [dict create type [string tolower $type] delvto $delvto params $params]
    return $term_cache($path,$device)
}

# At a corner the kit's gauss terms are multiplied by MC_MM_SWITCH or MC_PR_SWITCH 0; the
# nominal is taken.
proc tcl::mathfunc::agauss {nominal args} { return $nominal }
proc tcl::mathfunc::gauss  {nominal args} { return $nominal }

# Value of a SPICE expression: numbers, + - * / ** and parentheses, sqrt, abs, exp, agauss and
# gauss, and names, each from LOCAL (a dict of names and values as written) or else from the
# section's global parameters GLOBAL, where it must be defined once or always alike.
proc decks::spice_value {text local global what {depth 0}} {
    if {$depth > 20} { error "$what: parameters nest more than 20 deep at '$text'" }
    set shown [string trim $text " {}'"]
    set text [string map {"{" ( "}" ) ' ""} $text]
    set script ""
    set from 0
    set functions {sqrt abs exp agauss gauss}
    set pattern {^\s*(?:([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([A-Za-z_]*)|([A-Za-z_][A-Za-z0-9_]*)(\s*\()?|(\*\*|[-+*/(),]))}
    while {$from < [string length $text]} {
        set rest [string range $text $from end]
        if {[string trim $rest] eq ""} { break }
        if {![regexp -indices $pattern $rest all number suffix name call operator]} {
            error "$what: garbled expression '$shown' at '[string trim $rest]'"
        }
        set token [string range $rest {*}$all]
        incr from [expr {[lindex $all 1] + 1}]
        if {[lindex $number 0] >= 0} {
            if {[lindex $suffix 1] >= [lindex $suffix 0]} {
                error "$what: '[string trim $token]' in '$shown' is no plain number"
            }
            set value [string range $rest {*}$number]
            append script [expr {[regexp {[.eE]} $value] ? $value : "$value.0"}]
        } elseif {[lindex $name 0] >= 0} {
            set word [string tolower [string range $rest {*}$name]]
            if {[lindex $call 0] >= 0} {
                if {$word ni $functions} { error "$what: function $word in '$shown' is not read" }
                append script "$word\("
            } else {
                append script ([format %.17g [param_value $word $local $global $what [expr {$depth + 1}]]])
            }
        } else {
            append script [string range $rest {*}$operator]
        }
    }
    if {[catch {expr "double($script)"} value] || $value != $value || abs($value) == Inf} {
        error "$what: garbled expression '$shown'"
    }
    return $value
}

proc decks::param_value {name local global what depth} {
    if {[dict exists $local $name]} {
        return [spice_value [dict get $local $name] [dict remove $local $name] $global "$what, $name" $depth]
    }
    if {![dict exists $global $name]} { error "$what: no parameter $name in the kit's section" }
    set defs [dict get $global $name]
    set values [lsort -unique [lmap def $defs { lindex $def 0 }]]
    if {[llength $values] > 1} {
        error "$what: parameter $name is given [llength $values] ways ([join [lmap def $defs { lindex $def 1 }] {, }])"
    }
    return [spice_value [lindex $values 0] {} $global "$what, $name" $depth]
}

# delvto (V) of a device of total width W (um), length L (um) and NF fingers at a process
proc decks::delvto {device process w l nf {path ""}} {
    set term [vth_term $device $path]
    set local [dict merge [dict get $term params] [dict create w $w l $l nf $nf mult 1]]
    return [spice_value [dict get $term delvto] $local [section_params $process] "delvto of $device at $process"]
}

# Gate voltage (V, in the device's own sense) that one finger of width W (um) needs beyond the
# group's own to carry 1/NF of a group of NF such fingers: the kit's threshold term at the
# total width against that at one finger, turned to the device's sense.
proc decks::vth_shift {device process l w nf {path ""}} {
    if {$nf == 1} { return 0.0 }
    set sense [expr {[dict get [vth_term $device $path] type] eq "nmos" ? 1 : -1}]
    set one [delvto $device $process $w $l 1 $path]
    set all [delvto $device $process [expr {$w * $nf}] $l $nf $path]
    return [expr {$sense * ($one - $all)}]
}

# ---------------------------------------------------------------- resistor body drift

# The body of the kit's res_xhigh_po is a voltage-dependent resistor, for which ngspice drops
# the tc1 and tc2 of its model card resbody; only the heads drift in a simulation. A bench
# restores the body's drift by its drawn length, read here from the card.
# Returns the expressions as written, {tc1 EXPR tc2 EXPR tnom EXPR leff EXPR}.
proc decks::res_card {{path ""}} {
    if {$path eq ""} { set path [file join [file dirname [kit_lib]] continuous models_resistors.spice] }
    set device res_xhigh_po
    set where  "$path: sky130_fd_pr__$device"
    lassign [subcircuit $device $path] text body

    # resbody card and leff
    set cards {}
    set leff  {}
    foreach statement [lrange [statements $body] 1 end] {
        lassign $statement number line
        if {[regexp -nocase {^\.model\s+resbody\s+([A-Za-z0-9_]+)\s*(.*)$} $line -> type assigned]} {
            if {[string tolower $type] ne "r"} { error "$where: the card resbody is of type $type, not r" }
            set assigned [string trim $assigned]
            if {[string index $assigned 0] eq "(" && [string index $assigned end] eq ")"} {
                set assigned [string trim [string range $assigned 1 end-1]]
            }
            lappend cards [expr {$assigned eq "" ? {} : [assignments $assigned "$where, card resbody"]}]
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> assigned]} {
            set pairs [assignments $assigned $where]
            if {[dict exists $pairs leff]} { lappend leff [dict get $pairs leff] }
        }
    }

    if {[llength $cards] != 1} { error "$where: [llength $cards] model cards resbody where one is expected" }
    set card [lindex $cards 0]
    set terms {}
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $card $key]} { error "$where: the card resbody gives no $key" }
        dict set terms $key [dict get $card $key]
    }
    if {[llength $leff] != 1} { error "$where: leff is given [llength $leff] times where once is expected" }
    dict set terms leff [lindex $leff 0]
    return $terms
}

# Factor of the body's resistance at TEMP (C) against the card's tnom, 1 + tc1 dT + tc2 dT^2,
# the card evaluated with the global parameters PARAMS (as section_params or header_params)
proc decks::res_drift {params temp {path ""}} {
    if {![string is double -strict $temp]} { error "temperature '$temp' is no number" }
    set card [res_card $path]
    foreach key {tc1 tc2 tnom} {
        set $key [spice_value [dict get $card $key] {} $params "$key of the card resbody"]
    }
    set step   [expr {$temp - $tnom}]
    set factor [expr {1 + $tc1 * $step + $tc2 * $step ** 2}]
    if {$factor <= 0} { error "the card resbody gives the body no positive factor at $temp C ($factor)" }
    return $factor
}

# Drawn length (um) whose body is FACTOR times the body of drawn length L (um). The body is
# proportional to leff, which must be l minus a constant.
proc decks::body_length {l factor {path ""}} {
    foreach {name value} [list length $l factor $factor] {
        if {![string is double -strict $value] || $value <= 0} { error "body $name '$value' is no positive number" }
    }
    set text [dict get [res_card $path] leff]
    set what "leff of res_xhigh_po"

    # offset, then leff at L and at the new length
    set offset [expr {-[leff_at $text 0.0 $what]}]
    if {$l <= $offset} { error "$what: length $l um is not above the offset [format %g $offset] um" }
    set length [expr {$offset + $factor * ($l - $offset)}]
    foreach drawn [list $l $length] {
        if {abs([leff_at $text $drawn $what] - ($drawn - $offset)) > 1e-9 * max(1.0, $drawn)} {
            error "$what, '[string trim $text "{}'"]', is not l minus a constant"
        }
    }
    return $length
}

# leff at drawn length L, refused as a whole on any failure
proc decks::leff_at {text l what} {
    if {[catch {spice_value $text [dict create l $l] {} $what} value]} {
        error "$what, '[string trim $text "{}'"]', is not l minus a constant: $value"
    }
    return $value
}

# ---------------------------------------------------------------- axes

proc decks::volts {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text in {-0 ""}} { set text 0 }
    return $text
}

proc decks::steps {from to step} {
    set count [expr {round(($to - $from) / $step)}]
    set values {}
    for {set k 0} {$k <= $count} {incr k} { lappend values [volts [expr {$from + $k * $step}]] }
    return $values
}

# 50 mV steps to 0.3 V, wider steps above, and VDD itself
proc decks::vds_grid {vdd} {
    set grid [steps 0.05 0.3 0.05]
    foreach vds {0.4 0.5 0.6 0.8 1.0} {
        if {$vds < $vdd - 1e-9} { lappend grid [volts $vds] }
    }
    lappend grid [volts $vdd]
    return $grid
}

proc decks::noise_vds {vdd} {
    return [list 0.1 0.2 0.5 [volts $vdd]]
}

proc decks::sweep_start {} {
    variable devices
    set start 0
    foreach {dev prefix sign lengths widths from} $devices { set start [expr {min($start, $from)}] }
    return $start
}

proc decks::vgs_grid {vdd} {
    variable vgs_step
    return [steps [sweep_start] $vdd $vgs_step]
}

proc decks::noise_vgs {vdd} {
    variable noise_step
    lassign $noise_step signoff other
    set step [expr {[signoff_supply $vdd] ? $signoff : $other}]
    set start [sweep_start]
    return [steps $start [expr {$start + floor(($vdd - $start) / $step + 1e-9) * $step}] $step]
}

# ---------------------------------------------------------------- model section

# The kit's process section with its passive files swapped, as signoff's corners load it.
proc decks::section {process {res typical} {cap typical}} {
    variable processes
    if {$process ni $processes} { error "unknown process '$process' (known: [join $processes {, }])" }
    foreach {what value} [list res $res cap $cap] {
        if {$value ni {typical high low}} { error "unknown $what corner '$value'" }
    }
    if {($res eq "typical") != ($cap eq "typical")} { error "res and cap are both typical or neither" }
    set lib [kit_lib]
    set f [open $lib]
    set text [read $f]
    close $f
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> body]} {
        error "$lib has no section $process"
    }
    set dir [file dirname $lib]
    set swaps 0
    set out {}
    foreach line [split $body \n] {
        if {[regexp {^\.param } $line]} {
            lappend out $line
        } elseif {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {$res ne "typical"} {
                set before $path
                set path [string map [list \
                    parameters_res_nom parameters_res_$res \
                    parameters_cap_nom parameters_cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $path]
                if {$path ne $before} { incr swaps }
            }
            lappend out ".include [file join $dir $path]"
        }
    }
    if {$res ne "typical" && $swaps != 4} {
        error "$lib section $process: $swaps of 4 passive files swapped"
    }
    return [join $out \n]
}

proc decks::pairing {process} {
    variable pairing
    if {![dict exists $pairing $process]} { error "unknown process '$process'" }
    return [dict get $pairing $process]
}

# ---------------------------------------------------------------- device deck

# instance, its model's name in @ references, and its wiring; width outermost, as the rows
proc decks::instances {{only ""}} {
    variable devices
    set list {}
    foreach {dev prefix sign lengths widths start} $devices {
        if {$only ne "" && $dev ne $only} { continue }
        set k 0
        foreach w $widths {
            foreach l $lengths {
                incr k
                lappend list [dict create device $dev name x$prefix$k l $l w $w sign $sign start $start \
                    model m.x$prefix$k.msky130_fd_pr__$dev]
            }
        }
    }
    return $list
}

# grid values from a device's own VGS start
proc decks::from_start {values start} {
    set kept {}
    foreach value $values {
        if {$value >= $start - 1e-9} { lappend kept $value }
    }
    return $kept
}

# loops over the small-signal sub-grid from VGS START around BODY
proc decks::small_signal_loop {vdd start body} {
    variable temps
    variable noise_vsb
    set d "foreach t [join $temps]\n  option temp=\$t\n"
    append d "  foreach vb [join $noise_vsb]\n    alter vsb dc=\$vb\n"
    append d "    foreach vd [join [noise_vds $vdd]]\n      alter vds dc=\$vd\n"
    append d "      foreach vg [join [from_start [noise_vgs $vdd] $start]]\n        alter vgs dc=\$vg\n        destroy all\n"
    append d $body
    append d "      end\n    end\n  end\nend\n"
    return $d
}

# The sign-off supply's corners also measure the passives and read the drain junctions.
proc decks::signoff_supply {vdd} {
    return [expr {abs($vdd - 1.2) < 1e-9}]
}

# runs of a corner: one a device, and the passives at the sign-off supply
proc decks::parts {corner} {
    lassign [parse_corner $corner] process vdd
    set parts [device_names]
    if {[signoff_supply $vdd]} { lappend parts passives }
    return $parts
}

# one device at one corner: an instance of every width and length in one circuit, swept in
# VGS from the device's start, VDS, VSB and temperature
proc decks::device_deck {process vdd device} {
    variable temps
    variable vsb_grid
    variable noise_freq
    variable ac_freq
    variable vgs_step
    set passive [pairing $process]
    set corner ${process}_[vdd_label $vdd]
    set start [dict get [device $device] start]

    set d "* device table of sky130_fd_pr__$device at $corner: process $process, VDD $vdd V, res and cap $passive (tcl/decks.tcl)\n"
    append d [section $process $passive $passive] \n
    append d "\n* bias in magnitudes: the pfet's gate, drain and bulk through unity VCVS\n"
    append d "vgs  g  0 dc 0 ac 1\nvds  d  0 dc 0 ac 0\nvsrc q  0 dc 0 ac 0 90\nvsb  sb 0 dc 0\n"
    append d "enb  nb 0 sb 0 -1\nepg  pg 0 g  0 -1\nepd  pd 0 d  0 -1\nepq  pq 0 q  0 -1\n"
    append d "\n* one instance per width and length, gate, drain and source currents sensed by their own sources; the H chain sums the noise\n"
    set last 0
    set saves {}
    set gm_saves {}
    set sense_saves {}
    foreach inst [instances $device] {
        dict with inst {
            if {$sign > 0} {
                set gate g; set drain d; set source q; set bulk nb
            } else {
                set gate pg; set drain pd; set source pq; set bulk sb
            }
            append d "$name s$name g$name q$name $bulk sky130_fd_pr__$device l=$l w=$w nf=1\n"
            append d "vg$name $gate g$name 0\n"
            append d "v$name $drain s$name 0\n"
            append d "vs$name $source q$name 0\n"
            append d "h$name z$name $last v$name 1\n"
            set last z$name
            foreach p {id gm gds vth vdsat} { lappend saves "@$model\[$p\]" }
            lappend gm_saves "@$model\[gm\]"
            lappend sense_saves "i(vg$name)" "i(v$name)" "i(vs$name)"
        }
    }

    # Each part saves only what it writes: the raw files are read back whole.
    append d "\n.control\nset filetype=binary\nset appendwrite\n"

    # ---------------- dc sweeps
    append d "\n* dc sweeps\nsave v(d) v(sb) [join $saves]\n"
    append d "foreach t [join $temps]\n  option temp=\$t\n"
    append d "  foreach vb [join $vsb_grid]\n    alter vsb dc=\$vb\n"
    append d "    foreach vd [join [vds_grid $vdd]]\n      alter vds dc=\$vd\n      destroy all\n"
    append d "      dc vgs [volts $start] [volts $vdd] $vgs_step\n"
    append d "      write dc.raw\n"
    append d "    end\n  end\nend\n"

    # ---------------- small-signal points
    # ngspice keeps each device's own noise only when every vector is saved.
    append d "\n* noise points: each instance's own noise at 1 kHz and 1 MHz\n"
    append d "delete all\nsave all [join $gm_saves]\n"
    append d [small_signal_loop $vdd $start \
        "        noise v($last) vgs lin 2 [lindex $noise_freq 0] [lindex $noise_freq 1] 1\n        setplot noise1\n        write noise.raw\n"]
    # The drain and the source are driven in one run, the source a quarter period behind, at
    # the frequency and at twice it: the change between the two frequencies parts each
    # current into its drain and its source terms, and one run costs less than two. ngspice
    # 45 gives one point for 'ac lin 2', so the run takes three and the reader uses the ends.
    append d "\n* ac points: the gate driven, then the drain and the source together, each terminal's current sensed\n"
    append d "delete all\nsave [join $sense_saves]\n"
    append d [small_signal_loop $vdd $start [string cat \
        "        ac lin 1 $ac_freq $ac_freq\n        write ac.raw\n" \
        "        alter vgs acmag=0\n        alter vds acmag=1\n        alter vsrc acmag=1\n" \
        "        ac lin 3 $ac_freq [format %g [expr {2 * $ac_freq}]]\n        write ac.raw\n" \
        "        alter vds acmag=0\n        alter vsrc acmag=0\n        alter vgs acmag=1\n"]]
    append d "echo \"tables deck done\"\n.endc\n.end\n"
    return $d
}

# ---------------------------------------------------------------- passive and junction deck

# The passives are a run of their own, because the kit's resistor body is a behavioural
# element that ngspice would evaluate at every point of the device sweeps.
proc decks::passive_deck {process} {
    set passive [pairing $process]
    set d "* passives and junctions at $process, res and cap $passive (tcl/decks.tcl)\n"
    append d [section $process $passive $passive] \n
    append d [passive_circuit]
    append d "\n.control\n[passive_control]echo \"tables deck done\"\n.endc\n.end\n"
    return $d
}

proc decks::passive_circuit {} {
    variable res_widths
    variable res_lengths
    variable res_volts
    variable cap_sizes
    set d "\n* passives: res_xhigh_po of each kit width at three lengths, MIM at three sizes\n"
    append d "vres rt 0 dc $res_volts ac 1\nvcap ct 0 dc 0 ac 1\n"
    foreach width $res_widths {
        foreach l $res_lengths {
            append d "xr${width}_$l rt sr${width}_$l 0 sky130_fd_pr__res_xhigh_po_$width l=$l\n"
            append d "vr${width}_$l sr${width}_$l 0 0\n"
        }
        set l [lindex $res_lengths end]
        append d "hr$width zr$width 0 vr${width}_$l 1\n"
    }
    set k 0
    foreach size $cap_sizes {
        incr k
        lassign $size w l
        append d "xc$k ct sc$k sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\nvc$k sc$k 0 0\n"
    }
    append d "\n* the 1.8 V table instances again, for showmod\n"
    foreach inst [instances] {
        if {[dict get $inst device] eq "nfet_03v3_nvt"} { continue }
        dict with inst {
            append d "$name 0 0 0 0 sky130_fd_pr__$device l=$l w=$w nf=1\n"
        }
    }
    return $d
}

# Result lines 'resistor|capacitor|resnoise ...' and a showmod block after each 'junction' line.
proc decks::passive_control {} {
    variable res_widths
    variable res_lengths
    variable res_volts
    variable cap_sizes
    variable temps
    set d "\n* passives at each temperature\ndelete all\nsave all\nforeach t [join $temps]\n  option temp=\$t\n"
    append d "  destroy all\n  op\n"
    foreach width $res_widths {
        foreach l $res_lengths {
            append d "  let r = $res_volts / abs(i(vr${width}_$l))\n"
            append d "  echo \"resistor $width $l \$t \$&r\"\n"
        }
    }
    append d "  destroy all\n  ac lin 1 1e6 1e6\n"
    set k 0
    foreach size $cap_sizes {
        incr k
        append d "  let c = abs(imag(i(vc$k))) / (2 * pi * 1e6)\n"
        append d "  echo \"capacitor [join $size { }] \$t \$&c\"\n"
    }
    foreach width $res_widths {
        append d "  destroy all\n  noise v(zr$width) vres lin 2 1e3 1e6\n  setplot noise1\n"
        append d "  let s = onoise_spectrum\[1\]\n"
        append d "  echo \"resnoise $width [lindex $res_lengths end] \$t \$&s\"\n"
    }
    append d "end\n"

    append d "\n* drain junctions of the 1.8 V devices\n"
    foreach inst [instances] {
        if {[dict get $inst device] eq "nfet_03v3_nvt"} { continue }
        append d "echo \"junction [dict get $inst name]\"\n"
        append d "showmod [dict get $inst model] : cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd\
            tcj tcjsw tcjswg tpb tpbsw tpbswg\n"
    }
    return $d
}
