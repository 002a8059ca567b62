# ------------------------------------------------------------------------------
# sizer.tcl    command line of the sizing tool
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

set help {Usage: tclsh tcl/sizer.tcl tables [--corner CORNER [--part PART]] [--out DIR]
       tclsh tcl/sizer.tcl check-tables [--out DIR]
       tclsh tcl/sizer.tcl paper [--design FILE] [--tables DIR] [--limits FILE]
       tclsh tcl/sizer.tcl --help

tables         runs the table decks of one corner (PROCESS_VDD, such as ss_1v08), or of
               all 15 one after another: one run a device, which writes
               DIR/DEVICE/CORNER.csv, and at 1.2 V the part passives, which writes
               DIR/res_xhigh_po, DIR/cap_mim_m3_1 and DIR/junctions PROCESS.csv.
               --part runs one of them (a device name or passives). One ngspice
               thread a run. Default DIR: build/tables.
check-tables   finds every table of DIR, checks that each device table holds its
               device's widths, and checks the senses of the sf and fs sections.
paper          the equation layer's figures of a hand sizing (default
               design/readout/paper.tcl) at the sign-off corners of the limits file
               (default signoff/readout.limits.toml), as markdown tables, with the
               binding rows judged. Stops with the device named where a device has
               less than the 50 mV saturation margin.

Exit 0 on success, 1 when a run or a check fails (the file and line or the point
named), 2 on bad arguments.}

proc usage_error {message} {
    puts stderr "sizer.tcl: $message"
    puts stderr [lindex [split $::help \n] 0]
    exit 2
}

proc options {arguments allowed} {
    set opt [dict create out build/tables tables build/tables design design/readout/paper.tcl \
                 limits signoff/readout.limits.toml]
    if {[llength $arguments] % 2} { usage_error "options come in pairs: --name value" }
    foreach {key value} $arguments {
        if {![regexp {^--([a-z]+)$} $key -> name] || $name ni $allowed || $value eq ""} {
            usage_error "bad option '$key $value'"
        }
        dict set opt $name $value
    }
    return $opt
}

# ---------------------------------------------------------------- commands

proc command_tables {arguments} {
    set opt [options $arguments {corner part out}]
    set all [decks::corners]
    if {[dict exists $opt corner]} {
        set corner [dict get $opt corner]
        if {$corner ni $all} { usage_error "unknown corner '$corner' (known: [join $all {, }])" }
        set list [list $corner]
    } else {
        set list $all
    }
    if {[dict exists $opt part]} {
        if {![dict exists $opt corner]} { usage_error "--part needs --corner" }
        set part [dict get $opt part]
        if {$part ni [decks::parts $corner]} {
            usage_error "unknown part '$part' of $corner (known: [join [decks::parts $corner] {, }])"
        }
    }
    foreach corner $list {
        set n [expr {[lsearch -exact $all $corner] + 1}]
        set parts [expr {[dict exists $opt part] ? [list $part] : [decks::parts $corner]}]
        foreach part $parts {
            set start [clock milliseconds]
            if {[catch {tables::run_part $corner $part [dict get $opt out]} message]} {
                puts stderr "tables: corner $n of [llength $all] ($corner), $part failed: $message"
                exit 1
            }
            puts [format "tables: corner %d of %d (%s), %s written in %.1f s" $n [llength $all] $corner $part \
                [expr {([clock milliseconds] - $start) / 1000.0}]]
        }
    }
}

proc command_check {arguments} {
    set opt [options $arguments {out}]
    if {[catch {tables::check_set [dict get $opt out]} message]} {
        puts stderr "check-tables: $message"
        exit 1
    }
    puts "check-tables: $message"
}

# {name {min max}} of each row of a limits file; an absent bound is empty
proc spec_rows {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set rows [dict create]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split $block {[}] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} { error "$path: a spec row has no name" }
        set bounds {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} { lappend bounds $value } else { lappend bounds {} }
        }
        dict set rows $name $bounds
    }
    return $rows
}

proc command_paper {arguments} {
    set opt [options $arguments {design tables limits}]
    source [file join $::here equations.tcl]
    foreach key {design limits} {
        if {![file readable [dict get $opt $key]]} { usage_error "no $key file [dict get $opt $key]" }
    }
    if {[catch {
        equations::tables [dict get $opt tables]
        source [dict get $opt design]
        set rows [spec_rows [dict get $opt limits]]
        foreach row {dc_gain gbw phase_margin input_noise supply_current offset} {
            if {![dict exists $rows $row]} { error "the limits file has no row $row" }
        }
        set corners [equations::corners [dict get $opt limits]]
        set results [dict create]
        foreach corner $corners {
            set figures [equations::amplifier $paper $corner]
            equations::check_headroom [dict get $figures slack] $corner
            dict set results [dict get $corner name] $figures
        }
    } message]} {
        puts stderr "paper: $message"
        exit 1
    }

    puts "# generated by tcl/sizer.tcl: tclsh tcl/sizer.tcl paper --design [dict get $opt design]"
    puts ""
    puts "| corner | R1 + R2 (ohm) | bias scale | Gm (mS) | GBW (MHz) | phase margin (deg) | DC gain at Vref (dB) | DC gain at Vref - [dict get $paper swing_low] V (dB) | booster gains (dB) | noise at 1 MHz (nV/rtHz) | offset, 3 sigma (mV) | HD2 at the output, 0.1 V at 1 MHz (dBc) | current (uA) |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name f} $results {
        puts [format "| %s | %.0f | %.3f | %.3f | %.1f | %.1f | %.1f | %.1f | %s | %.1f | %.2f | %.1f | %.1f |" $name \
            [dict get $f r] [dict get $f scale] [expr {[dict get $f gm] * 1e3}] [expr {[dict get $f gbw] / 1e6}] \
            [dict get $f pm] [dict get $f gain_db] [dict get $f gain_low_db] \
            [join [lmap b [dict get $f boost_db] { format %.1f $b }] " / "] \
            [expr {[dict get $f noise_floor] * 1e9}] [expr {[dict get $f offset_3sigma] * 1e3}] \
            [expr {20 * log10([dict get $f hd2])}] [expr {[dict get $f current] * 1e6}]]
    }
    puts ""
    puts "| corner | booster | A0 (dB) | unity-gain frequency (MHz) | over the loop's | held node's pole (MHz) | doublet (MHz) | rule |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {name f} $results {
        dict for {which b} [dict get $f loop_boosters] {
            set rule [dict get {"" "met" low "under 3 times the loop's" high "over the held node's pole"} [dict get $b flag]]
            puts [format "| %s | %s | %.1f | %.0f | %.2f | %.0f | %.0f | %s |" $name [string map {boost_ {}} $which] \
                      [equations::db [dict get $b a0]] [expr {[dict get $b fu] / 1e6}] [dict get $b ratio] \
                      [expr {[dict get $b node] / 1e6}] [expr {[dict get $b doublet] / 1e6}] $rule]
        }
    }
    puts ""
    puts "| corner | least slack (mV) | device | out (V) |"
    puts "|---|---|---|---|"
    dict for {name f} $results {
        lassign [dict get $f least] device slack out
        puts [format "| %s | %.1f | %s | %.2f |" $name [expr {$slack * 1e3}] $device $out]
    }
    puts ""

    # worst corner of each binding row against the specification's bound
    puts "| row | bound | figure | worst corner | worst figure | met |"
    puts "|---|---|---|---|---|---|"
    foreach {row key sense scale unit} {
        dc_gain        gain_db        min 1    dB
        dc_gain        gain_low_db    min 1    dB
        gbw            gbw            min 1e-6 MHz
        phase_margin   pm             min 1    deg
        input_noise    noise_floor    max 1e9  nV/rtHz
        supply_current current        max 1e6  uA
        offset         offset_3sigma  max 1e3  mV
    } {
        lassign [dict get $rows $row] low high
        lassign [equations::worst $results $key $sense] corner value
        set value [expr {$value * $scale}]
        set bound [expr {$sense eq "min" ? $low : $high}]
        set met [expr {$sense eq "min" ? $value >= $bound : $value <= $bound}]
        puts [format "| %s | %s %s %s | %s | %s | %.2f | %s |" $row [expr {$sense eq "min" ? "at least" : "at most"}] \
                  $bound $unit $key $corner $value [expr {$met ? "yes" : "no"}]]
    }
}

# ---------------------------------------------------------------- command line

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} { return }
if {[llength $argv] == 0} { usage_error "no command" }
set arguments [lrange $argv 1 end]
switch -- [lindex $argv 0] {
    --help - -h     { puts $help; exit 0 }
    tables          { command_tables $arguments }
    check-tables    { command_check $arguments }
    paper           { command_paper $arguments }
    default         { usage_error "unknown command '[lindex $argv 0]'" }
}
