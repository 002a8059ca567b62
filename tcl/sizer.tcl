# ------------------------------------------------------------------------------
# sizer.tcl    command line of the sizing tool
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

set help {Usage: tclsh tcl/sizer.tcl tables [--corner CORNER] [--out DIR]
       tclsh tcl/sizer.tcl check-tables [--out DIR]
       tclsh tcl/sizer.tcl --help

tables         runs the table deck of one corner (PROCESS_VDD, such as ss_1v08), or of
               all 15 one after another, and writes DIR/DEVICE/CORNER.csv; the runs at
               1.2 V also write DIR/res_xhigh_po, DIR/cap_mim_m3_1 and DIR/junctions
               PROCESS.csv. One ngspice thread a run. Default DIR: build/tables.
check-tables   loads every table of DIR and checks the senses of the sf and fs sections.

Exit 0 on success, 1 when a run or a check fails (the file and line or the point
named), 2 on bad arguments.}

proc usage_error {message} {
    puts stderr "sizer.tcl: $message"
    puts stderr [lindex [split $::help \n] 0]
    exit 2
}

proc options {arguments allowed} {
    set opt [dict create out build/tables]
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
    set opt [options $arguments {corner out}]
    set all [decks::corners]
    if {[dict exists $opt corner]} {
        set corner [dict get $opt corner]
        if {$corner ni $all} { usage_error "unknown corner '$corner' (known: [join $all {, }])" }
        set list [list $corner]
    } else {
        set list $all
    }
    foreach corner $list {
        set n [expr {[lsearch -exact $all $corner] + 1}]
        set start [clock milliseconds]
        if {[catch {tables::run_corner $corner [dict get $opt out]} message]} {
            puts stderr "tables: corner $n of [llength $all] ($corner) failed: $message"
            exit 1
        }
        puts [format "tables: corner %d of %d (%s) written in %.1f s" $n [llength $all] $corner \
            [expr {([clock milliseconds] - $start) / 1000.0}]]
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

# ---------------------------------------------------------------- command line

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} { return }
if {[llength $argv] == 0} { usage_error "no command" }
set arguments [lrange $argv 1 end]
switch -- [lindex $argv 0] {
    --help - -h     { puts $help; exit 0 }
    tables          { command_tables $arguments }
    check-tables    { command_check $arguments }
    default         { usage_error "unknown command '[lindex $argv 0]'" }
}
