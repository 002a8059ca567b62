# ------------------------------------------------------------------------------
# runner.test    tests of the runner and its listed misses
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set cases  [file join $here cases runner]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs tests/all.tcl with ARGS; returns the exit code and keeps the output in ::out.
proc run_runner {args} {
    set rc 0
    if {[catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }

    # exec appends this line when the runner exits non-zero; drop it so the runner's own line is last
    regsub {\nchild process exited abnormally$} $out {} out
    set ::out $out
    return $rc
}

# Runs the runner on one case folder and its pending file; paths into the folder are cut short.
proc run_case {case args} {
    set folder [file join $::cases $case]
    set rc [run_runner --pending [file join $folder pending] --dir $folder {*}$args]
    set ::out [string map [list $folder/ {}] $::out]
    return $rc
}

proc closing {} { lindex [split $::out \n] end }

proc lines {pattern} { lsearch -all -inline -glob [split $::out \n] $pattern }

# ------------------------------------------------------------------------------
# Listed and unlisted failures
# ------------------------------------------------------------------------------

test runner-1.1 {a listed failing test is a listed miss and counts in neither N} -body {
    list [run_case listed] [lines {pair.test: pair-1.2 *}] [lines {listed misses:*}] [closing]
} -result {0 {{pair.test: pair-1.2 listed miss: gap reads 5 um against the 4 um expected}} {{listed misses: 1 (pair.test:pair-1.2)}} {1 passed, 0 failed}}

test runner-1.2 {an unlisted failure fails the run} -body {
    list [run_case unlisted] [lines {pair.test: pair-1.2 *}] [lines {listed misses:*}] [closing]
} -result {1 {{pair.test: pair-1.2 failed, not listed in pending}} {{listed misses: 0}} {1 passed, 1 failed}}

test runner-1.3 {a listed test that passes fails the run and asks for the row to go} -body {
    list [run_case stale] [lines {*remove the row*}] [closing]
} -result {1 {{pending:5: misses:pair.test:pair-1.2: pair-1.2 passes, remove the row}} {2 passed, 1 failed}}

test runner-1.4 {a row naming no test of an existing file fails the run} -body {
    list [run_case unknown-test] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:pair.test:pair-9.9: no test pair-9.9 in pair.test}} {2 passed, 1 failed}}

test runner-1.5 {a row naming no test file of the folder fails the run} -body {
    list [run_case unknown-file] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:gone.test:gone-1.1: no test file gone.test in unknown-file}} {2 passed, 1 failed}}

# ------------------------------------------------------------------------------
# Garbled rows
# ------------------------------------------------------------------------------

test runner-2.1 {the template row misses:* is garbled and forgives nothing} -body {
    list [run_case garbled-wildcard] [lines {pending:*}] [lines {pair.test: pair-1.2 *}] [closing]
} -result {1 {{pending:5: misses:*: garbled row, a wildcard names no single test}} {{pair.test: pair-1.2 failed, not listed in pending}} {1 passed, 2 failed}}

test runner-2.2 {a row without its TEST part is garbled} -body {
    list [run_case garbled-no-test] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:pair.test: garbled row, no TEST part (misses:FILE:TEST)}} {1 passed, 2 failed}}

test runner-2.3 {a row with an empty reason is garbled} -body {
    list [run_case garbled-empty-reason] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:pair.test:pair-1.2: garbled row, empty reason}} {1 passed, 2 failed}}

test runner-2.4 {a reason without a figure is garbled} -body {
    list [run_case garbled-no-figure] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:pair.test:pair-1.2: garbled row, reason gives no figure}} {1 passed, 2 failed}}

test runner-2.5 {a test listed twice: the second row is garbled} -body {
    list [run_case duplicate-row] [lines {pending:*}] [lines {listed misses:*}] [closing]
} -result {1 {{pending:6: misses:pair.test:pair-1.2: garbled row, listed twice (also line 5)}} {{listed misses: 1 (pair.test:pair-1.2)}} {1 passed, 1 failed}}

test runner-2.6 {a misses:sizer: row names no test file and is left to the size command} -body {
    list [run_case sizer-row] [lines {pending:*}] [closing]
} -result {0 {{pending:5: misses:sizer:main.pcas-ff_85: left to tclsh tcl/sizer.tcl size}} {2 passed, 0 failed}}

test runner-2.7 {rows like the size command's that are not misses:sizer: rows stay garbled} -body {
    list [run_case sizer-lookalike] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:sizing:main.pcas-ff_85: garbled row, FILE 'sizing' is no test file name of the tests folder} {pending:6: misses:sizer: garbled row, no TEST part (misses:FILE:TEST)} {pending:7: misses:sizer:main.pcas-ff_85: left to tclsh tcl/sizer.tcl size}} {2 passed, 2 failed}}

# ------------------------------------------------------------------------------
# Orders of rows and tests
# ------------------------------------------------------------------------------

test runner-3.1 {two failures, the first listed: only the first is forgiven} -body {
    list [run_case order-first] [lines {ring.test: ring-*}] [lines {listed misses:*}] [closing]
} -result {1 {{ring.test: ring-1.1 listed miss: tap ring shows 1 gap} {ring.test: ring-1.2 failed, not listed in pending}} {{listed misses: 1 (ring.test:ring-1.1)}} {0 passed, 1 failed}}

test runner-3.2 {two failures, the second listed in a row above the others: only the second is forgiven} -body {
    list [run_case order-second] [lines {ring.test: ring-*}] [lines {listed misses:*}] [closing]
} -result {1 {{ring.test: ring-1.1 failed, not listed in pending} {ring.test: ring-1.2 listed miss: 4 um of diff outside the ring}} {{listed misses: 1 (ring.test:ring-1.2)}} {0 passed, 1 failed}}

test runner-3.3 {rows in the reverse order of the runs forgive the tests they name} -body {
    list [run_case order-rows] [lines {?.test: ?-*}] [lines {listed misses:*}] [closing]
} -result {1 {{a.test: a-1.1 listed miss: supply current 44 uA against 40 uA} {b.test: b-1.1 failed, not listed in pending} {b.test: b-1.2 listed miss: tail current 21 uA against 20 uA}} {{listed misses: 2 (a.test:a-1.1, b.test:b-1.2)}} {0 passed, 1 failed}}

# ------------------------------------------------------------------------------
# Reports the runner must not misread
# ------------------------------------------------------------------------------

test runner-4.1 {pass and fail lines inside a failure report are not read as tests} -body {
    list [run_case nested] [lines {report.test: *}] [lines {listed misses:*}] [closing]
} -result {0 {{report.test: report-1.1 listed miss: nested run reports 1 failure of 3}} {{listed misses: 1 (report.test:report-1.1)}} {1 passed, 0 failed}}

test runner-4.2 {a name printed outside the reports disagrees with the tally and fails the file} -body {
    list [run_case mismatch] [lines {pair.test: *}] [closing]
} -result {1 {{pair.test: names read (passed, skipped, failed: 2, 0, 0) differ from the tally (total 1: 1, 0, 0), counted as one failure}} {0 passed, 1 failed}}

test runner-4.3 {a file that stops before its tally fails, and its row is not judged} -body {
    list [run_case crash] [lines {pair.test: *}] [lines {pending:*}] [closing]
} -result {1 {{pair.test: no tcltest tally (crash or syntax error), counted as one failure}} {{pending:5: misses:pair.test:pair-1.2: not judged, the report of pair.test cannot be read}} {0 passed, 1 failed}}

test runner-4.4 {an error exit after the tally fails even when every failure is listed} -body {
    list [run_case error-exit] [lines {pair.test: exited*}] [closing]
} -result {1 {{pair.test: exited with an error after its tally, counted as one failure}} {1 passed, 1 failed}}

test runner-4.5 {a skipped test fails, and its row does not forgive it} -body {
    list [run_case skipped] [lines {pair.test: pair-1.2 *}] [lines {pending:*}] [closing]
} -result {1 {{pair.test: pair-1.2 skipped, counted as failed}} {{pending:5: misses:pair.test:pair-1.2: pair-1.2 was skipped, a row does not forgive a skip}} {1 passed, 1 failed}}

test runner-4.6 {a row naming two tests of one name forgives neither} -body {
    list [run_case same-name] [lines {pending:*}] [closing]
} -result {1 {{pending:5: misses:pair.test:pair-1.2: pair.test reports 2 tests named pair-1.2, the row cannot tell them apart}} {2 passed, 2 failed}}

# ------------------------------------------------------------------------------
# Selection and command line
# ------------------------------------------------------------------------------

test runner-5.1 {a row of a file left out by the pattern is not checked and does not fail} -body {
    list [run_case not-selected pair.test] [lines {pending:*}] [lines {listed misses:*}] [closing]
} -result {0 {{pending:5: misses:ring.test:ring-1.1: not checked in this run, ring.test is not selected}} {{listed misses: 0}} {2 passed, 0 failed}}

test runner-5.2 {the same folder with every file selected checks the row} -body {
    list [run_case not-selected] [lines {listed misses:*}] [closing]
} -result {0 {{listed misses: 1 (ring.test:ring-1.1)}} {2 passed, 0 failed}}

test runner-5.3 {a missing pending file fails before any test runs} -body {
    list [run_case missing-pending] $out
} -result {1 {tests/all.tcl: pending file pending cannot be read
0 passed, 1 failed}}

test runner-5.4 {a folder given as the pending file fails} -body {
    list [run_runner --pending $cases --dir [file join $cases listed]] [closing]
} -result {1 {0 passed, 1 failed}}

test runner-5.5 {no file matching the patterns fails} -body {
    list [run_case listed none*.test] [lines {tests/all.tcl:*}] [closing]
} -result {1 {{tests/all.tcl: no test file matches none*.test}} {0 passed, 1 failed}}

test runner-5.6 {an unknown option fails} -body {
    list [run_runner --bogus] [lines {tests/all.tcl:*}] [closing]
} -result {1 {{tests/all.tcl: unknown option --bogus}} {0 passed, 1 failed}}

test runner-5.7 {--pending without its value fails} -body {
    list [run_runner --pending] [lines {tests/all.tcl:*}] [closing]
} -result {1 {{tests/all.tcl: --pending needs a value}} {0 passed, 1 failed}}

test runner-5.8 {--help prints the usage and exits 0} -body {
    list [run_runner --help] [lindex [split $out \n] 0]
} -result {0 {Usage: tclsh tests/all.tcl [--pending FILE] [--dir DIR] [PATTERN ...]}}

cleanupTests
