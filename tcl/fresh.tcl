# ------------------------------------------------------------------------------
# fresh.tcl    sized device points against fresh ngspice runs
# ------------------------------------------------------------------------------
package require Tcl 8.6

if {[namespace which -command ::tables::ngspice] eq ""} {
    source [file join [file dirname [file normalize [info script]]] tables.tcl]
}
if {[namespace which -command ::readout::mos_sizes] eq ""} {
    source [file join [file dirname [file normalize [info script]]] readout.tcl]
}

namespace eval fresh {

    # bound of |sizer - fresh| / fresh of each figure
    # figure   bound  label           suffix of the printed vector
    variable figures {
        current  0.02   {drain current} id
        gm       0.03   gm              gm
        gds      0.10   gds             gds
    }

    # groups of a stage, in the report's order
    variable groups {pair tail fold pcas ncas mirror}

    # tables::ngspice takes a log only when it holds the closing line of the table decks
    variable marker "tables deck done"
}

# ---------------------------------------------------------------- points

# a point's keys: sizes, bias magnitudes in the device's own sense, and the sizer's figures
proc fresh::check_point {where point} {
    foreach key {device l w nf current vgs vds vsb gm gds} {
        if {![dict exists $point $key]} { error "$where: the point has no $key" }
        if {$key ne "device" && ![string is double -strict [dict get $point $key]]} {
            error "$where: $key '[dict get $point $key]' is no number"
        }
    }
    decks::device [dict get $point device]
}

# Every device of a design at a corner as {name group side point}: the main stage with out at
# Vref, and each booster at its own output.
proc fresh::points {design corner} {
    variable groups
    lassign [equations::placed $design $corner] main
    set stages [list main [dict get [equations::stage_points $main $corner [dict get $main vin]] points]]
    foreach which {boost_p boost_n} {
        if {![dict exists $main $which]} { continue }
        set inner [dict get $main $which stage]
        lappend stages $which [dict get [equations::stage_points $inner $corner [dict get $inner out]] points]
    }

    set entries {}
    foreach {stage points} $stages {
        set left [dict keys $points]
        foreach group $groups {
            set sides [lsearch -all -inline -glob $left $group\[12\]]
            if {[llength $sides] == 0} { continue }
            if {[llength $sides] == 1} { error "$stage.$group: one side only ([lindex $sides 0])" }
            foreach side {1 2} {
                set point [dict get $points $group$side]
                check_point $stage.$group$side $point
                lappend entries [dict create name ${stage}_$group$side group $stage.$group side $side point $point]
                set left [lsearch -all -inline -not -exact $left $group$side]
            }
        }
        if {[llength $left]} { error "$stage: the points [join $left {, }] belong to no group" }
    }
    return $entries
}

# ---------------------------------------------------------------- deck

proc fresh::volts {value} {
    return [format %.9g $value]
}

# One instance a point, drawn as the schematic draws it, each terminal on a source of its own.
# An nfet's source sits at 0 V and a pfet's at vdd, so each point's magnitudes are applied in
# its device's own sense.
proc fresh::deck {corner entries} {
    variable figures
    variable marker
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set pairing [decks::pairing $process]

    set d "* fresh runs of the sized devices at [dict get $corner name]: process $process, VDD $vdd V,\
        $temp C, res and cap $pairing (tcl/fresh.tcl)\n"
    append d [decks::section $process $pairing $pairing] \n
    append d ".temp $temp\n"
    set control ""
    foreach entry $entries {
        set name [dict get $entry name]
        set point [dict get $entry point]
        set device [dict get $point device]
        set sign [dict get [decks::device $device] sign]
        set top [expr {$sign > 0 ? 0 : $vdd}]
        set sizes [readout::mos_sizes $point]
        foreach key {vgs vds vsb} { set $key [dict get $point $key] }

        # instance and its sources
        append d "\n* [dict get $entry group] side [dict get $entry side]\n"
        append d "x$name ${name}_d ${name}_g ${name}_s ${name}_b sky130_fd_pr__$device\
            l=[dict get $sizes L] w=[dict get $sizes W] nf=[dict get $sizes nf]\n"
        foreach {terminal level} [list d [expr {$top + $sign * $vds}] g [expr {$top + $sign * $vgs}] \
                                      s $top b [expr {$top - $sign * $vsb}]] {
            append d [format "v%s_%s %s_%s 0 dc %s\n" $name $terminal $name $terminal [volts $level]]
        }

        # printed figures
        set model m.x$name.msky130_fd_pr__$device
        append control "let ${name}_id = abs(i(v${name}_d))\n"
        append control "let ${name}_gm = @$model\[gm\]\n"
        append control "let ${name}_gds = @$model\[gds\]\n"
        append control "print [join [lmap {figure bound label suffix} $figures { string cat ${name}_ $suffix }]]\n"
    }
    append d "\n.control\nop\n$control"
    append d "echo \"$marker\"\n.endc\n.end\n"
    return $d
}

# ---------------------------------------------------------------- log

# Fresh figures {name {current gm gds}} of every entry from a run's log. A missing log, an Error
# line, a figure missing, printed twice or no number, and a log without its closing line are
# refused.
proc fresh::read_log {path entries} {
    variable figures
    variable marker
    if {![file readable $path]} { error "no ngspice log $path" }
    set f [open $path]
    set text [read $f]
    close $f

    # printed lines by vector name
    set printed [dict create]
    set number 0
    set closed 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\y} $line]} { error "$path:$number: $line" }
        if {[string trim $line] eq $marker} { set closed 1 }
        if {![regexp {^(\w+) = (.*?)\s*$} $line -> key value]} { continue }
        if {[dict exists $printed $key]} {
            error "$path:$number: $key printed twice (also line [lindex [dict get $printed $key] 1])"
        }
        dict set printed $key [list $value $number]
    }
    if {!$closed} { error "$path: no line '$marker', the deck did not run to its end" }

    set found [dict create]
    foreach entry $entries {
        set name [dict get $entry name]
        foreach {figure bound label suffix} $figures {
            set key ${name}_$suffix
            if {![dict exists $printed $key]} { error "$path: no line $key" }
            lassign [dict get $printed $key] value number
            if {![tables::finite $value]} { error "$path:$number: $key '$value' is no number" }
            dict set found $name $figure $value
        }
    }
    return $found
}

# ---------------------------------------------------------------- errors

# (sizer - fresh) / fresh of every entry: {name group side sizer fresh error}, the last three
# each a dict of current gm gds
proc fresh::compare {entries found} {
    variable figures
    set rows {}
    foreach entry $entries {
        set name [dict get $entry name]
        if {![dict exists $found $name]} { error "$name: no fresh figures" }
        set row [dict create name $name group [dict get $entry group] side [dict get $entry side]]
        foreach {figure bound label suffix} $figures {
            set sized [dict get $entry point $figure]
            set fresh [dict get $found $name $figure]
            if {$fresh == 0} { error "$name: the fresh $label is zero" }
            dict set row sizer $figure $sized
            dict set row fresh $figure $fresh
            dict set row error $figure [expr {double($sized - $fresh) / $fresh}]
        }
        lappend rows $row
    }
    return $rows
}

# Runs the deck of each corner in OUT/fresh/CORNER, one corner after the other; returns
# {corner rows} of fresh::compare.
proc fresh::run {design corners out} {
    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set dir [file join $out fresh $name]
        file delete -force $dir
        if {[catch {
            set entries [points $design $corner]
            tables::ngspice $dir [deck $corner $entries]
            set rows [compare $entries [read_log [file join $dir ngspice.log] $entries]]
        } message]} {
            error "fresh run at $name: $message"
        }
        dict set results $name $rows
    }
    return $results
}

# ---------------------------------------------------------------- worst figures

# Keeps ENTRY under KEYS of the dict in VAR where none is kept or its error, its first element,
# is larger in size; of two equal errors the first is kept.
proc fresh::keep_worse {var keys entry} {
    upvar 1 $var worst
    if {![dict exists $worst {*}$keys] || abs([lindex $entry 0]) > abs([lindex [dict get $worst {*}$keys] 0])} {
        dict set worst {*}$keys $entry
    }
}

# the worse side of each group and figure at every corner: {corner {group {figure {error side}}}}
proc fresh::sides {results} {
    variable figures
    set worst [dict create]
    dict for {corner rows} $results {
        foreach row $rows {
            foreach {figure bound label suffix} $figures {
                keep_worse worst [list $corner [dict get $row group] $figure] \
                    [list [dict get $row error $figure] [dict get $row side]]
            }
        }
    }
    return $worst
}

# each group's worst error of each figure over the corners: {group {figure {error side corner}}}
proc fresh::by_group {results} {
    variable figures
    set worst [dict create]
    dict for {corner groups} [sides $results] {
        dict for {group entry} $groups {
            foreach {figure bound label suffix} $figures {
                keep_worse worst [list $group $figure] [concat [dict get $entry $figure] $corner]
            }
        }
    }
    return $worst
}

# the worst error of each figure over every group and corner: {figure {error group side corner}}
proc fresh::worst {results} {
    variable figures
    set worst [dict create]
    dict for {group entry} [by_group $results] {
        foreach {figure bound label suffix} $figures {
            lassign [dict get $entry $figure] error side corner
            keep_worse worst [list $figure] [list $error $group $side $corner]
        }
    }
    return $worst
}

# the groups past a bound at a corner: {GROUP-CORNER {figure error ...}}
proc fresh::misses {results} {
    variable figures
    set misses [dict create]
    dict for {corner groups} [sides $results] {
        dict for {group entry} $groups {
            set past {}
            foreach {figure bound label suffix} $figures {
                set error [lindex [dict get $entry $figure] 0]
                if {abs($error) > $bound} { lappend past $figure $error }
            }
            if {[llength $past]} { dict set misses $group-$corner $past }
        }
    }
    return $misses
}

proc fresh::percent {error} {
    return [format "%+.2f %%" [expr {100.0 * $error}]]
}

# the bound or the label of a figure
proc fresh::bound {figure} {
    variable figures
    foreach {name bound label suffix} $figures {
        if {$name eq $figure} { return $bound }
    }
    error "no figure $figure"
}
proc fresh::label {figure} {
    variable figures
    foreach {name bound label suffix} $figures {
        if {$name eq $figure} { return $label }
    }
    error "no figure $figure"
}

# a miss's figures in the form of its pending row's reason
proc fresh::reason {past} {
    set parts {}
    foreach {figure error} $past {
        lappend parts [format "%s %s from the fresh run (bound %g %%)" [label $figure] [percent $error] \
                           [expr {100 * [bound $figure]}]]
    }
    return [join $parts ", "]
}

# ---------------------------------------------------------------- pending rows

# The misses:sizer:GROUP-CORNER rows of a pending file, each {line key miss reason problem}
# with miss GROUP-CORNER; problem is empty for a sound row.
proc fresh::read_pending {path groups corners} {
    if {![file isfile $path] || ![file readable $path]} { error "no pending file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set rows {}
    set first [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match misses:sizer:* $key]} { continue }

        set miss [string range $key [string length misses:sizer:] end]
        set problem ""
        if {![regexp {^([a-z_]+\.[a-z]+)-([a-z0-9_]+)$} $miss -> group corner]} {
            set problem "no GROUP-CORNER form (misses:sizer:GROUP-CORNER)"
        } elseif {$group ni $groups} {
            set problem "unknown group $group (known: [join $groups {, }])"
        } elseif {$corner ni $corners} {
            set problem "unknown corner $corner (known: [join $corners {, }])"
        } elseif {![regexp {[0-9]} $reason]} {
            set problem "reason gives no figure"
        } elseif {[dict exists $first $miss]} {
            set problem "listed twice (also line [dict get $first $miss])"
        } else {
            dict set first $miss $number
        }
        lappend rows [dict create line $number key $key miss $miss reason $reason problem $problem]
    }
    return $rows
}

# Judges the misses against the pending rows: an unlisted miss, a garbled row and a listed row
# whose group holds every bound at its corner fail. Returns {failed lines}.
proc fresh::judge {misses rows shown} {
    set listed [dict create]
    foreach row $rows {
        if {[dict get $row problem] eq ""} { dict set listed [dict get $row miss] $row }
    }
    set failed 0
    set lines {}
    dict for {miss past} $misses {
        set text [reason $past]
        if {[dict exists $listed $miss]} {
            lappend lines "listed miss $miss: $text ($shown:[dict get $listed $miss line])"
        } else {
            lappend lines "miss $miss: $text, not listed in $shown (row: misses:sizer:$miss  $text)"
            incr failed
        }
    }
    foreach row $rows {
        dict with row {}
        if {$problem ne ""} {
            lappend lines "$shown:$line: $key: garbled row, $problem"
            incr failed
        } elseif {![dict exists $misses $miss]} {
            lappend lines "$shown:$line: $key: every figure holds its bound, remove the row"
            incr failed
        }
    }
    return [list $failed $lines]
}

# the groups of a set of results, in their order
proc fresh::group_names {results} {
    return [dict keys [by_group $results]]
}
