# ------------------------------------------------------------------------------
# all.tcl    test runner with the listed misses of signoff/pending
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set usage {Usage: tclsh tests/all.tcl [--pending FILE] [--dir DIR] [PATTERN ...]

Runs each test file of DIR that matches a PATTERN (default *.test) in a tclsh of
its own and ends with the line 'N passed, N failed'. The exit status is 1 when
N failed is above 0.

  --pending FILE   list of open items (default signoff/pending of the project)
  --dir DIR        folder of the test files (default the tests folder)
  --help           print this text and exit

A failing test with a row 'misses:FILE:TEST  reason with its figure' in the
pending file is a listed miss: it is printed with its reason and counts in
neither N. Each of these counts as failed: an unlisted failure, a skipped test,
a file that crashes or prints no readable tally, an error exit after the tally,
a listed test that passes, and a misses row that is garbled or names no test.
A row whose file is not selected by the patterns is not checked in the run.
Rows misses:sizer:GROUP-CORNER name no test file and are left to the size
command (tclsh tcl/sizer.tcl size), which judges them.}
set usageLine [lindex [split $usage \n] 0]

# ------------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------------

# give up before any test runs
proc fail_early {message} {
    puts "tests/all.tcl: $message"
    puts "0 passed, 1 failed"
    exit 1
}

proc closing {passed failed} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# ------------------------------------------------------------------------------
# Misses rows
# ------------------------------------------------------------------------------

# Returns why a row's key and reason cannot name one test, or "" for a sound row.
proc row_problem {key reason} {
    set spec [string range $key [string length misses:] end]
    if {[regexp {[][*?\\]} $spec]} { return "a wildcard names no single test" }
    set colon [string first : $spec]
    if {$colon < 0} { return "no TEST part (misses:FILE:TEST)" }
    set file [string range $spec 0 [expr {$colon - 1}]]
    set test [string range $spec [expr {$colon + 1}] end]
    if {$file eq ""} { return "no FILE part (misses:FILE:TEST)" }
    if {$test eq ""} { return "no TEST part (misses:FILE:TEST)" }
    if {[string first / $file] >= 0 || ![string match *.test $file]} {
        return "FILE '$file' is no test file name of the tests folder"
    }
    if {$reason eq ""} { return "empty reason" }
    if {![regexp {[0-9]} $reason]} { return "reason gives no figure" }
    return ""
}

# Returns one dict per misses row: line key file test reason problem owner, the owner
# sizer for a row of the size command and tests for every other.
proc read_misses {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows   {}
    set first  [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match misses:* $key]} continue
        if {[string match misses:sizer:* $key]} {
            lappend rows [dict create line $number key $key file "" test "" reason $reason problem "" owner sizer]
            continue
        }

        set problem [row_problem $key $reason]
        set parts [split $key :]
        set file  [lindex $parts 1]
        set test  [join [lrange $parts 2 end] :]
        if {$problem eq "" && [dict exists $first $file:$test]} {
            set problem "listed twice (also line [dict get $first $file:$test])"
        } elseif {$problem eq ""} {
            dict set first $file:$test $number
        }
        lappend rows [dict create line $number key $key file $file test $test \
                          reason $reason problem $problem owner tests]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# One test file
# ------------------------------------------------------------------------------

# Runs one test file with every test reported by name. Returns a dict: rc out
# errors passed failed skipped, and why when the report cannot be read.
proc run_file {path} {
    # Keep stderr in a file of its own: unbuffered, its lines would land inside the
    # buffered stdout report at random places, and only stdout is parsed.
    set errorChannel [file tempfile errorPath]
    set rc [catch {
        exec [info nameofexecutable] $path -verbose {body pass skip error} 2>@ $errorChannel
    } out]
    seek $errorChannel 0
    set errors [string trimright [read $errorChannel]]
    close $errorChannel
    file delete $errorPath

    # read names outside the failure reports
    set passed  {}
    set failed  {}
    set skipped {}
    set tallies {}
    set block   ""
    foreach line [split $out \n] {
        if {$block ne ""} {
            if {$line eq "==== $block FAILED"} { set block "" }
            continue
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:( |$)} $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {^==== (\S+)} $line -> name]} {
            lappend failed $name
            set block $name
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                       $line -> total pass skip fail]} {
            lappend tallies [list $total $pass $skip $fail]
        }
    }
    set result [dict create rc $rc out $out errors $errors \
                    passed $passed failed $failed skipped $skipped]

    # cross-check against the tally
    if {$block ne ""} {
        dict set result why "the failure report of $block never closes"
    } elseif {[llength $tallies] == 0} {
        dict set result why "no tcltest tally (crash or syntax error)"
    } elseif {[llength $tallies] > 1} {
        dict set result why "[llength $tallies] tcltest tallies where one is expected"
    } else {
        lassign [lindex $tallies 0] total pass skip fail
        set read [list [llength $passed] [llength $skipped] [llength $failed]]
        if {$read ne [list $pass $skip $fail] || $total != $pass + $skip + $fail} {
            dict set result why "names read (passed, skipped, failed: [join $read {, }])\
                differ from the tally (total $total: $pass, $skip, $fail)"
        }
    }
    return $result
}

# number of reports of one test name in a run
proc reports {result test} {
    set names [concat [dict get $result passed] [dict get $result failed] \
                   [dict get $result skipped]]
    llength [lsearch -all -exact $names $test]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set pending      [file join $root signoff pending]
set pendingShown signoff/pending
set dir          $here
set patterns     {}
set options      1
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$options && $word in {--pending --dir}} {
        if {$i + 1 >= [llength $argv]} { fail_early "$word needs a value\n$usageLine" }
        set value [lindex $argv [incr i]]
        if {$word eq "--pending"} {
            set pending      $value
            set pendingShown $value
        } else {
            set dir [file normalize $value]
        }
    } elseif {$options && $word eq "--help"} {
        puts $usage
        exit 0
    } elseif {$options && $word eq "--"} {
        set options 0
    } elseif {$options && [string match -* $word]} {
        fail_early "unknown option $word\n$usageLine"
    } else {
        lappend patterns $word
    }
}
if {[llength $patterns] == 0} { set patterns {*.test} }

# pending file
if {![file isfile $pending] || ![file readable $pending]} {
    fail_early "pending file $pendingShown cannot be read"
}
if {[catch {read_misses $pending} rows]} {
    fail_early "pending file $pendingShown cannot be read: $rows"
}
if {![file isdirectory $dir]} { fail_early "test folder $dir not found" }

# test files
set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -types f -directory $dir $pattern]
}
set files [lsort -unique $files]
if {[llength $files] == 0} { fail_early "no test file matches $patterns" }
set selected [lmap f $files { file tail $f }]

# sound rows by file and test
set listed [dict create]
foreach row $rows {
    if {[dict get $row problem] eq "" && [dict get $row owner] eq "tests"} {
        dict set listed [dict get $row file]:[dict get $row test] $row
    }
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set passed  0
set failed  0
set misses  {}
set results [dict create]
foreach f $files {
    set name [file tail $f]
    puts "== $name"
    set result [run_file $f]
    dict set results $name $result
    puts [dict get $result out]
    if {[dict get $result errors] ne ""} { puts [dict get $result errors] }

    if {[dict exists $result why]} {
        puts "$name: [dict get $result why], counted as one failure"
        incr failed
        continue
    }

    incr passed [llength [dict get $result passed]]
    set unlisted 0

    # A name reported twice cannot be told apart by a row, so such a row forgives neither.
    foreach test [dict get $result failed] {
        if {[dict exists $listed $name:$test] && [reports $result $test] == 1} {
            puts "$name: $test listed miss: [dict get $listed $name:$test reason]"
            lappend misses $name:$test
        } else {
            puts "$name: $test failed, not listed in $pendingShown"
            incr unlisted
        }
    }
    foreach test [dict get $result skipped] {
        puts "$name: $test skipped, counted as failed"
        incr unlisted
    }
    incr failed $unlisted
    if {[dict get $result rc] && $unlisted == 0} {
        puts "$name: exited with an error after its tally, counted as one failure"
        incr failed
    }
}

# ------------------------------------------------------------------------------
# Rows against the runs
# ------------------------------------------------------------------------------

foreach row $rows {
    dict with row {}
    set where "$pendingShown:$line: $key"

    if {$owner eq "sizer"} {
        puts "$where: left to tclsh tcl/sizer.tcl size"
        continue
    }
    if {$problem ne ""} {
        puts "$where: garbled row, $problem"
        incr failed
        continue
    }
    if {![file isfile [file join $dir $file]]} {
        puts "$where: no test file $file in [file tail $dir]"
        incr failed
        continue
    }
    if {$file ni $selected} {
        puts "$where: not checked in this run, $file is not selected"
        continue
    }
    set result [dict get $results $file]
    if {[dict exists $result why]} {
        puts "$where: not judged, the report of $file cannot be read"
        continue
    }

    set count [reports $result $test]
    if {$count == 0} {
        puts "$where: no test $test in $file"
        incr failed
    } elseif {$count > 1} {
        puts "$where: $file reports $count tests named $test, the row cannot tell them apart"
        incr failed
    } elseif {$test in [dict get $result passed]} {
        puts "$where: $test passes, remove the row"
        incr failed
    } elseif {$test in [dict get $result skipped]} {
        puts "$where: $test was skipped, a row does not forgive a skip"
    }
}

# ------------------------------------------------------------------------------
# Closing tally
# ------------------------------------------------------------------------------

if {[llength $misses]} {
    puts "listed misses: [llength $misses] ([join $misses {, }])"
} else {
    puts "listed misses: 0"
}
closing $passed $failed
