# ------------------------------------------------------------------------------
# run.tcl    ngspice runs of the command benches
# ------------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tables.tcl]

namespace eval run {
    # lines of an ngspice log that void its results, as signoff reads them
    variable errors [join {
        {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {Message: .*(failed to|cannot open|mismatched)}
        {^Too (few|many) parameters for subcircuit}
    } |]
}

proc run::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { error "no readable file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The environment that signoff gives a command bench: header, netlist and folder paths, and the
# corner's name.
proc run::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $dir]} { error "no folder $dir" }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    return [dict create dir $dir corner $corner header $::env(SIGNOFF_HEADER) \
                netlist [file normalize $::env(SIGNOFF_NETLIST)]]
}

# Runs DECK in folder DIR as signoff runs its decks and returns the log. The deck must echo
# MARKER last; an error line, a failed exit or a missing marker fails the run.
proc run::ngspice {dir deck marker} {
    variable errors
    file mkdir $dir
    tables::write_spiceinit $dir
    tables::write_file [file join $dir deck.sp] $deck
    set log [file join $dir ngspice.log]
    set failed [catch {
        exec env SPICE_USERINIT_DIR=$dir sh -c "cd '$dir' && exec ngspice -b deck.sp > ngspice.log 2>&1"
    } message]
    set text [expr {[file readable $log] ? [read_text $log] : ""}]

    # the first error line, else the exit status; ngspice gives the line in error after it
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp $errors $line]} {
            set shown [join [lmap part [lrange $lines $number-1 $number+1] { string trim $part }]]
            error "$log:$number: [string range $shown 0 299]"
        }
    }
    if {$failed} { error "ngspice failed in $dir: $message" }
    if {![string match "*$marker*" $text]} { error "$log: the deck did not run to its end" }
    return $text
}

# the one finite value that the log prints as NAME = value
proc run::figure {text name where} {
    set found [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "$where: [expr {[llength $found] / 2}] lines $name where one is expected"
    }
    set value [lindex $found 1]
    if {![tables::finite $value]} { error "$where: $name '$value' is no finite number" }
    return $value
}
