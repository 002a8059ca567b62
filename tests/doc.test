# ------------------------------------------------------------------------------
# doc.test    review table read by docutils and its rows
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set table   [file join $root doc design_review.rst]
set work    [file join $root build tests doc]
set garbled [file join $root tests cases doc garbled_table.rst]
file delete -force $work
file mkdir $work

# Debian's python3-docutils installs for /usr/bin/python3, not for the python3 first on PATH.
set docutils_python /usr/bin/python3

set header    {id {failing case} severity {fix, or reason for none} {test or run} state}
set required  {R1 R2 R3 R4 R5 R6 R7 R8 R9 W1 W2 W3 W4 V1 V2 V3 V4 V5 S1 S2}
set severity  {high medium low}

# ---------------------------------------------------------------- helpers

# exit code and output of docutils with --halt=warning
proc docutils {file} {
    set rc [catch {exec $::docutils_python -m docutils --halt=warning $file /dev/null 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $rc $out]
}

# rows of the list-table, each a list of its cells' text
proc table_rows {file} {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set rows {}
    set inside 0
    foreach line $lines {
        if {[string match ".. list-table::*" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp {^   \* - (.*)$} $line -> text]} {
            lappend rows [list $text]
        } elseif {[regexp {^     - (.*)$} $line -> text]} {
            if {![llength $rows]} { error "$file: a cell before the first row" }
            lset rows end [list {*}[lindex $rows end] $text]
        } elseif {[regexp {^       (\S.*)$} $line -> text]} {
            if {![llength $rows]} { error "$file: a continuation line before the first row" }
            set row [lindex $rows end]
            lset row end "[lindex $row end] $text"
            lset rows end $row
        } elseif {[string trim $line] ne "" && ![string match "   :*" $line]} {
            set inside 0
        }
    }
    if {![llength $rows]} { error "$file: no list-table" }
    return $rows
}

# the header, the required ids and the severities; errors name the first fault
proc check_table {file} {
    set rows [table_rows $file]
    if {[lindex $rows 0] ne $::header} { error "header is [lindex $rows 0]" }
    set ids {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $::header]} { error "row [lindex $row 0] has [llength $row] cells" }
        if {[lindex $row 2] ni $::severity} { error "row [lindex $row 0] has severity '[lindex $row 2]'" }
        if {[lindex $row 0] in $ids} { error "row [lindex $row 0] stands twice" }
        lappend ids [lindex $row 0]
    }
    foreach id $::required {
        if {$id ni $ids} { error "no row $id" }
    }
    return "[llength $ids] rows"
}

# copy of the real table through a string map
proc variant {name map} {
    set f [open $::table]; set text [read $f]; close $f
    set path [file join $::work $name.rst]
    set f [open $path w]; puts -nonewline $f [string map $map $text]; close $f
    return $path
}

# ---------------------------------------------------------------- docutils

test doc-1.1 {doc/design_review.rst is read by docutils without a warning} -body {
    docutils $table
} -result {0 {}}

test doc-1.2 {a list-table with a row of five cells under a header of six fails docutils} -body {
    lassign [docutils $garbled] rc out
    list $rc [regexp {uniform two-level bullet list expected} $out]
} -result {1 1}

test doc-1.3 {a missing file fails docutils} -body {
    lindex [docutils [file join $work none.rst]] 0
} -result 1

# ---------------------------------------------------------------- rows

test doc-2.1 {the real table has the header, every required id and a known severity} -body {
    regexp {^\d+ rows$} [check_table $table]
} -result 1

test doc-2.2 {the real table with row R5 cut out fails: no row R5} -body {
    set f [open $table]; set text [read $f]; close $f
    set start [string first "   * - R5\n" $text]
    set end [string first "   * - R6\n" $text]
    set path [file join $work no_r5.rst]
    set f [open $path w]
    puts -nonewline $f "[string range $text 0 [expr {$start - 1}]][string range $text $end end]"
    close $f
    check_table $path
} -returnCodes error -result {no row R5}

test doc-2.3 {the real table with S2, the last required id, renamed fails: no row S2} -body {
    check_table [variant s2_renamed [list "   * - S2\n" "   * - S3\n"]]
} -returnCodes error -result {no row S2}

test doc-2.4 {a severity outside high, medium and low fails} -body {
    check_table [variant severe [list "     - high\n     - ``.ci/run`` builds" "     - severe\n     - ``.ci/run`` builds"]]
} -returnCodes error -result {row W1 has severity 'severe'}

test doc-2.5 {a header without the state column fails} -body {
    check_table [variant no_state [list "     - test or run\n     - state\n" "     - test or run\n     - status\n"]]
} -returnCodes error -match glob -result {header is *status}

test doc-2.6 {a file with no list-table fails} -body {
    set path [file join $work plain.rst]
    set f [open $path w]; puts $f "Title\n=====\n\nNo table here."; close $f
    check_table $path
} -returnCodes error -match glob -result {*no list-table}

test doc-2.7 {the garbled case is refused by the row check too} -body {
    check_table $garbled
} -returnCodes error -result {row R2 has 5 cells}

cleanupTests
