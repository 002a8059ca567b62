# ------------------------------------------------------------------------------
# bench.tcl    build time of the tables against the model-load floor
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

set help {Usage: tclsh tcl/bench.tcl tables [--jobs N] [--out build/bench]

Builds a fresh set of the 45 device tables (with the passive and junction files)
by `make -jN table-files` into OUT/tables, then runs 15 decks that only load the
models of each corner as the table decks do and solve one operating point, N at
a time. Prints both wall times, their ratio and the machine's core count.}

# wall seconds of a script
proc wall {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Runs the load-only deck of every corner, at most JOBS at once.
proc load_floor {out jobs} {
    set pending [decks::corners]
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            set corner [lindex $pending 0]
            set pending [lrange $pending 1 end]
            lassign [decks::parse_corner $corner] process vdd
            set passive [decks::pairing $process]
            set deck "* model load only at $corner (tcl/bench.tcl)\n[decks::section $process $passive $passive]\n"
            append deck "vg g 0 0.6\nxm1 g g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=$decks::finger nf=1\n"
            append deck ".control\nop\necho \"tables deck done\"\n.endc\n.end\n"
            set dir [file join $out floor $corner]
            set script [list tables::ngspice $dir $deck]
            lappend running [open "|[list tclsh << "source [list [file join $::here tables.tcl]]; $script"]" r]
        }
        set channel [lindex $running 0]
        set running [lrange $running 1 end]
        read $channel
        if {[catch {close $channel} message]} { error "a load-only run failed: $message" }
    }
}

if {[llength $argv] == 0 || [lindex $argv 0] in {--help -h}} { puts $help; exit [expr {[llength $argv] == 0 ? 2 : 0}] }
if {[lindex $argv 0] ne "tables"} { puts stderr "bench.tcl: unknown bench '[lindex $argv 0]'"; exit 2 }
set opt(jobs) [exec nproc]
set opt(out) build/bench
foreach {key value} [lrange $argv 1 end] {
    if {![regexp {^--(jobs|out)$} $key -> name] || $value eq ""} { puts stderr "bench.tcl: bad option '$key'"; exit 2 }
    set opt($name) $value
}
if {![string is integer -strict $opt(jobs)] || $opt(jobs) < 1} { puts stderr "bench.tcl: --jobs takes a count"; exit 2 }

# ---------------------------------------------------------------- runs

file delete -force $opt(out)
file mkdir $opt(out)
set tables_dir [file join $opt(out) tables]
set build [wall {
    exec make --no-print-directory -j$opt(jobs) table-files TABLES=$tables_dir >@ stdout 2>@ stderr
}]
set files [llength [glob -nocomplain [file join $tables_dir * *.csv]]]
set floor [wall { load_floor $opt(out) $opt(jobs) }]

puts [format "bench-tables: %d files in %.1f s; floor of 15 model loads %.1f s; ratio %.1f; %d jobs on %d cores" \
    $files $build $floor [expr {$build / $floor}] $opt(jobs) [exec nproc]]
