# ------------------------------------------------------------------------------
# post.tcl    error figures of the bias cell benches
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval post {
    variable usage {Usage: tclsh benches/post.tcl BENCH [--design FILE]

BENCH is bias, branches or powerup. Reads $SIGNOFF_DIR/run.log and the row of
corner $SIGNOFF_CORNER in the design file (default reports/sizing_corners.csv),
and prints each error figure as 'name = number'. Exits 1 on any input it cannot
read whole.}

    variable lines    {bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}
    variable cascodes {bias_pcas bias_ncas bp_cas bn_cas}

    # device     design figure
    variable devices {
        main_mt1   main_tail_ua
        main_mt2   main_tail_ua
        main_mf1   main_fold_ua
        main_mf2   main_fold_ua
        main_mpc1  main_branch_ua
        main_mpc2  main_branch_ua
        main_mnc1  main_branch_ua
        main_mnc2  main_branch_ua
        main_mm1   main_branch_ua
        main_mm2   main_branch_ua
        bp_mt1     bp_tail_ua
        bp_mt2     bp_tail_ua
        bp_mf1     bp_fold_ua
        bp_mf2     bp_fold_ua
        bp_mc1     bp_branch_ua
        bp_mc2     bp_branch_ua
        bp_mm1     bp_branch_ua
        bp_mm2     bp_branch_ua
        bn_mt1     bn_tail_ua
        bn_mt2     bn_tail_ua
        bn_mf1     bn_fold_ua
        bn_mf2     bn_fold_ua
        bn_mc1     bn_branch_ua
        bn_mc2     bn_branch_ua
        bn_mm1     bn_branch_ua
        bn_mm2     bn_branch_ua
    }
}

# ---------------------------------------------------------------- inputs

# A plain decimal number, as ngspice prints one. Tcl's own test would also take nan, inf,
# hexadecimal and leading blanks.
proc post::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc post::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "no $what $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Values of NAMES from the lines 'name = number' of a run's log. A name missing, printed twice
# or followed by anything but one number is refused.
proc post::read_log {path names} {
    set text [read_text $path "run log"]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name rest] || $name ni $names} { continue }
        set value [string trim $rest]
        if {![is_number $value]} { error "$path:$number: $name '$value' is no number" }
        if {[dict exists $found $name]} {
            error "$path:$number: $name printed twice (also line [lindex [dict get $found $name] 1])"
        }
        dict set found $name [list $value $number]
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} { error "$path: no line $name" }
        dict set values $name [lindex [dict get $found $name] 0]
    }
    return $values
}

# Figures of one corner from the design file (header corner,figure,value, '#' comments). The
# whole file is read, so a garbled row, a doubled row or a value that is no number is refused
# at any corner; then the corner and each of FIGURES must be there.
proc post::read_design {path corner figures} {
    set text [read_text $path "design file"]
    set rows [dict create]
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [lmap field [split $line ,] { string trim $field }]
        if {!$header} {
            if {$fields ne {corner figure value}} { error "$path:$number: the header is not corner,figure,value" }
            set header 1
            continue
        }
        if {[llength $fields] != 3 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
            error "$path:$number: garbled row '$line'"
        }
        lassign $fields name figure value
        if {![is_number $value]} { error "$path:$number: $name $figure '$value' is no number" }
        if {[dict exists $rows $name $figure]} {
            error "$path:$number: $name $figure doubled (also line [lindex [dict get $rows $name $figure] 1])"
        }
        dict set rows $name $figure [list $value $number]
    }
    if {!$header} { error "$path: no header corner,figure,value" }
    if {![dict exists $rows $corner]} { error "$path: no corner $corner" }
    set values [dict create]
    foreach figure $figures {
        if {![dict exists $rows $corner $figure]} { error "$path: corner $corner has no $figure" }
        dict set values $figure [lindex [dict get $rows $corner $figure] 0]
    }
    return $values
}

# a design current that a percentage is taken of
proc post::positive {values figure} {
    set value [dict get $values $figure]
    if {$value <= 0} { error "design figure $figure is $value, no positive current" }
    return $value
}

# ---------------------------------------------------------------- figures

# The entry of greatest magnitude among {name value ...}; the first of equal ones stays.
proc post::worst {pairs} {
    set best {}
    foreach {name value} $pairs {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} { set best [list $name $value] }
    }
    return $best
}

proc post::percent {sim design} {
    return [expr {100.0 * ($sim - $design) / $design}]
}

# Each bench's figures as {name value ...} from its log and the design's row
proc post::bias {log design corner} {
    variable lines
    variable cascodes
    set sim [read_log $log [concat isum_ua [lmap line $lines { string cat v_ $line }]]]
    set row [read_design $design $corner [concat isum_ua [lmap line $lines { string cat line_ $line _v }]]]

    set out [list isum_err_pct [percent [dict get $sim isum_ua] [positive $row isum_ua]]]
    set cascode {}
    foreach line $lines {
        set error [expr {1000.0 * ([dict get $sim v_$line] - [dict get $row line_${line}_v])}]
        lappend out err_${line}_mv $error
        if {$line in $cascodes} { lappend cascode $line $error }
    }
    lappend out cas_err_mv [lindex [worst $cascode] 1]
    return $out
}

proc post::branches {log design corner} {
    variable devices
    set sim [read_log $log [lmap {device figure} $devices { string cat i_ $device _ua }]]
    set row [read_design $design $corner [lsort -unique [dict values $devices]]]

    set out {}
    foreach {device figure} $devices {
        lappend out err_${device}_pct [percent [dict get $sim i_${device}_ua] [positive $row $figure]]
    }
    lappend out worst_pct [expr {abs([lindex [worst $out] 1])}]
    return $out
}

proc post::powerup {log design corner} {
    set sim [read_log $log {slow_min_ua slow_max_ua fast_min_ua fast_max_ua}]
    set row [read_design $design $corner isum_ua]
    set isum [positive $row isum_ua]

    set out {}
    foreach ramp {slow fast} {
        set low  [expr {abs([dict get $sim ${ramp}_min_ua] - $isum)}]
        set high [expr {abs([dict get $sim ${ramp}_max_ua] - $isum)}]
        lappend out ${ramp}_err_pct [expr {100.0 * max($low, $high) / $isum}]
    }
    return $out
}

# ---------------------------------------------------------------- command line

proc post::main {argv} {
    variable usage
    set bench  [lindex $argv 0]
    set design reports/sizing_corners.csv
    set rest   [lrange $argv 1 end]
    if {$bench ni {bias branches powerup}} { error "unknown bench '$bench'\n$usage" }
    while {[llength $rest]} {
        set rest [lassign $rest option]
        if {$option ne "--design" || [llength $rest] == 0} { error "unknown option or no value: $option\n$usage" }
        set rest [lassign $rest design]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }

    set log [file join $::env(SIGNOFF_DIR) run.log]
    foreach {name value} [$bench $log $design $::env(SIGNOFF_CORNER)] {
        set text [format %.4f $value]
        if {$text eq "-0.0000"} { set text 0.0000 }
        puts "$name = $text"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post.tcl: $message"
        exit 1
    }
}
