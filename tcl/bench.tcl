# ------------------------------------------------------------------------------
# bench.tcl    table build, table load and sizer run times
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

set help {Usage: tclsh tcl/bench.tcl tables [--jobs N] [--out build/bench]
       tclsh tcl/bench.tcl size [--out build/bench]

Builds a fresh set of the 45 device tables (with the passive and junction files)
by `make -jJ table-files` into OUT/tables twice: held to two cores of this
process's affinity with J = 2, and on all of them with J = N (default: the core
count). After each build it runs one deck a table run that only loads the models
of its corner as the table decks do and solves one operating point, J at a time,
on the same cores. Prints both wall times and their ratio for each, then opens
the 15 device tables of the 1.2 V corners in one tclsh and reads every row of
them in a second one, and prints the wall time and the peak resident memory of
each.

size runs the sizer as CI's size stage does (with --write, so the schematics and
the fresh runs are included) on the tables of build/tables into OUT/sizing, held
to one core of this process's affinity, and prints its wall time, its peak
resident memory (GNU time's, the largest of the sizer and its children), its
count of evaluations at one corner and the core it ran on.}

# wall seconds of a script
proc wall {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# the CPUs this process may run on, as a list
proc allowed_cpus {} {
    set f [open /proc/self/status]
    set text [read $f]
    close $f
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)$} $text -> list]} { error "no Cpus_allowed_list in /proc/self/status" }
    set cpus {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} { set last $first }
        for {set cpu $first} {$cpu <= $last} {incr cpu} { lappend cpus $cpu }
    }
    return $cpus
}

# Runs the load-only deck of every table run, at most JOBS at once on the CPUs of LIST.
proc load_floor {out jobs list} {
    set pending {}
    foreach corner [decks::corners] {
        foreach part [decks::parts $corner] { lappend pending [list $corner $part] }
    }
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            lassign [lindex $pending 0] corner part
            set pending [lrange $pending 1 end]
            lassign [decks::parse_corner $corner] process vdd
            set passive [decks::pairing $process]
            set deck "* model load only at $corner (tcl/bench.tcl)\n[decks::section $process $passive $passive]\n"
            append deck "vg g 0 0.6\nxm1 g g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=1\n"
            append deck ".control\nop\necho \"tables deck done\"\n.endc\n.end\n"
            set dir [file join $out floor $corner $part]
            set script [list tables::ngspice $dir $deck]
            lappend running [open "|[list taskset -c $list tclsh << "source [list [file join $::here tables.tcl]]; $script"]" r]
        }
        set channel [lindex $running 0]
        set running [lrange $running 1 end]
        read $channel
        if {[catch {close $channel} message]} { error "a load-only run failed: $message" }
    }
}

# {seconds peak-MB} of a tclsh running SCRIPT after sourcing lookup.tcl
proc measured {script} {
    set program "source [list [file join $::here lookup.tcl]]\n"
    append program "set start \[clock milliseconds\]\n$script\n"
    append program "set seconds \[expr {(\[clock milliseconds\] - \$start) / 1000.0}\]\n"
    append program "set f \[open /proc/self/status\]; regexp -line {^VmHWM:\\s*(\\d+)} \[read \$f\] -> kb; close \$f\n"
    append program "puts \"\$seconds \[expr {\$kb / 1024.0}\]\"\n"
    set result [exec tclsh << $program]
    if {[llength $result] != 2} { error "the load measurement printed '$result'" }
    return $result
}

# ---------------------------------------------------------------- command line

if {[llength $argv] == 0 || [lindex $argv 0] in {--help -h}} { puts $help; exit [expr {[llength $argv] == 0 ? 2 : 0}] }
if {[lindex $argv 0] eq "size"} {
    set out build/bench
    foreach {key value} [lrange $argv 1 end] {
        if {$key ne "--out" || $value eq ""} { puts stderr "bench.tcl: bad option '$key'"; exit 2 }
        set out $value
    }
    set core [lindex [allowed_cpus] 0]
    if {![file executable /usr/bin/time]} { puts stderr "bench.tcl: no /usr/bin/time (GNU time) for the peak memory"; exit 1 }
    set peak_file [file join $out size_peak.txt]
    file mkdir $out
    set seconds [wall {
        set text [exec taskset -c $core /usr/bin/time -f %M -o $peak_file \
                      tclsh [file join $here sizer.tcl] size --out [file join $out sizing] --write 2>@ stderr]
    }]
    if {![regexp {size: (\d+) evaluations of one corner in (\d+) rounds} $text -> count rounds]} {
        puts stderr "bench.tcl: the sizer printed no count: $text"
        exit 1
    }
    set f [open $peak_file]
    set kb [string trim [read $f]]
    close $f
    if {![string is integer -strict $kb]} { puts stderr "bench.tcl: GNU time gave no peak memory: '$kb'"; exit 1 }
    puts [format "bench-size: %.1f s on 1 core (cpu %s), peak %.0f MB, %d evaluations of one corner in %d rounds, %.0f ms each" \
              $seconds $core [expr {$kb / 1024.0}] $count $rounds [expr {$seconds * 1e3 / $count}]]
    exit 0
}
if {[lindex $argv 0] ne "tables"} { puts stderr "bench.tcl: unknown bench '[lindex $argv 0]'"; exit 2 }
set cpus [allowed_cpus]
set opt(jobs) [llength $cpus]
set opt(out) build/bench
foreach {key value} [lrange $argv 1 end] {
    if {![regexp {^--(jobs|out)$} $key -> name] || $value eq ""} { puts stderr "bench.tcl: bad option '$key'"; exit 2 }
    set opt($name) $value
}
if {![string is integer -strict $opt(jobs)] || $opt(jobs) < 1} { puts stderr "bench.tcl: --jobs takes a count"; exit 2 }
if {[llength $cpus] < 2} { puts stderr "bench.tcl: this process may run on [llength $cpus] core, 2 are needed"; exit 1 }

# ---------------------------------------------------------------- builds

set configurations [list 2 [join [lrange $cpus 0 1] ,]]
if {[llength $cpus] > 2} { lappend configurations $opt(jobs) [join $cpus ,] }
set tables_dir [file join $opt(out) tables]
foreach {jobs list} $configurations {
    file delete -force $opt(out)
    file mkdir $opt(out)
    set build [wall {
        exec taskset -c $list make --no-print-directory -j$jobs table-files TABLES=$tables_dir >@ stdout 2>@ stderr
    }]
    set files [llength [glob -nocomplain [file join $tables_dir * *.csv]]]
    set runs 0
    foreach corner [decks::corners] { incr runs [llength [decks::parts $corner]] }
    set floor [wall { load_floor $opt(out) $jobs $list }]
    puts [format "bench-tables: %d jobs on %d cores: %d files in %.1f s; floor of %d model loads %.1f s; ratio %.1f" \
        $jobs [llength [split $list ,]] $files $build $runs $floor [expr {$build / $floor}]]
}
if {[llength $cpus] == 2} { puts "bench-tables: this process runs on 2 cores, so the line above is the all-core figure too" }

# ---------------------------------------------------------------- loading the 1.2 V tables

set open {
    set handles {}
    foreach corner [decks::corners] {
        if {![decks::signoff_supply [lindex [decks::parse_corner $corner] 1]]} { continue }
        foreach device [decks::device_names] { lappend handles [lookup::open DIR $device $corner] }
    }
}
set open [string map [list DIR [list $tables_dir]] $open]
lassign [measured $open] seconds peak
set count 0
foreach corner [decks::corners] {
    if {[decks::signoff_supply [lindex [decks::parse_corner $corner] 1]]} { incr count [llength [decks::device_names]] }
}
puts [format "bench-tables: the %d tables of the 1.2 V corners opened in one tclsh in %.2f s, peak %.0f MB" $count $seconds $peak]
lassign [measured "$open\nforeach handle \$handles { lookup::check \$handle }"] seconds peak
puts [format "bench-tables: every row of them read and checked in one tclsh in %.1f s, peak %.0f MB" $seconds $peak]
