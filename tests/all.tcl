# Test runner of the project. Runs each tests/*.test file in a tclsh of its own, reads the tally
# that tcltest::cleanupTests prints, and ends with the line 'N passed, N failed' that CI reads.
# A file that crashes, prints no tally, or skips a test counts as failed: nothing is skipped.
# Usage: tclsh tests/all.tcl [PATTERN ...]   (file name patterns, default *.test)
set here [file dirname [file normalize [info script]]]
set patterns [expr {[llength $argv] ? $argv : {*.test}}]
set files {}
foreach p $patterns { lappend files {*}[glob -nocomplain -directory $here $p] }
set files [lsort -unique $files]
set passed 0
set failed 0
if {[llength $files] == 0} {
    puts "tests/all.tcl: no test file matches $patterns"
    puts "0 passed, 1 failed"
    exit 1
}
foreach f $files {
    set name [file tail $f]
    puts "== $name"
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed [expr {$fl + $s}]
        if {$s > 0} { puts "$name: $s skipped test(s) counted as failed" }
        if {$rc && $fl == 0} { puts "$name: exited with an error after its tally"; incr failed }
    } else {
        puts "$name: no tcltest tally (crash or syntax error), counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
