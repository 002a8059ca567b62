# ------------------------------------------------------------------------------
# lookup.test    device table reader and interpolation
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/lookup.tcl
set cases tests/cases/lookup
set work  [file join $root build test-lookup]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

# 1 when two numbers agree within 1e-9 relative
proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}
proc read_lines {path} {
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    return $lines
}
# one cell of a table file by its five axis values as written
proc table_cell {path key column} {
    set header [split [lindex [read_lines $path] 2] ,]
    foreach line [read_lines $path] {
        if {[string match $key,* $line]} {
            return [lindex [split $line ,] [lsearch -exact $header $column]]
        }
    }
    error "no row $key in $path"
}
# a table (the sound tt one by default) with line NUMBER replaced, or dropped for an empty
# TEXT, in the work folder
proc derived {name number text {from ""}} {
    if {$from eq ""} { set from $::cases/nfet_01v8_lvt/tt_1v2.csv }
    set lines [read_lines $from]
    if {$text eq ""} { set lines [lreplace $lines $number-1 $number-1] } else { lset lines $number-1 $text }
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    return $path
}
proc corner_of {handle} { lindex [lookup::file $handle] 1 }

# names of the columns of one kind
proc of_kind {kind} {
    set names {}
    foreach {name each} $lookup::columns { if {$each eq $kind} { lappend names $name } }
    return $names
}

set tt [lookup::open $cases nfet_01v8_lvt tt_1v2]
set ss [lookup::open $cases nfet_01v8_lvt ss_1v2]
set ttfile $cases/nfet_01v8_lvt/tt_1v2.csv

# ---------------------------------------------------------------- table format

test columns {the reader's column list is tables::columns} -body {
    expr {[lookup::header_names] eq [lrange $tables::columns 0 end]}
} -result 1
test column-kinds {vth and vdsat are dc columns, ft and the nine capacitances small-signal ones with gamma and flicker} -body {
    list [join [of_kind dc]] [join [of_kind small]]
} -result {{id/w[A/m] gm/id[1/V] gm/gds[1] vth[V] vdsat[V]} {ft[Hz] cgg/w[F/m] cdd/w[F/m] cdg/w[F/m] csg/w[F/m] cgd/w[F/m] csd/w[F/m] cgs/w[F/m] cds/w[F/m] css/w[F/m] gamma[1] flicker_1k/w[A2/Hz/m] flicker_1M/w[A2/Hz/m]}}

# ---------------------------------------------------------------- sound tables

test axes {the axes of the tt table are the generated ones} -body {
    lookup::axes $tt
} -result {w {1.5 10} l {0.15 0.5} temp {-40 27 85} vsb {0 0.1 0.2} vds {0.1 0.2 0.5 1.2} vgs {0.3 0.32 0.34 0.36 0.38 0.4 0.42}}
test small-axes {the small-signal sub-grid follows decks' rule on the tt axes} -body {
    lookup::small_axes $tt
} -result {vsb {0 0.2} vds {0.1 0.2 0.5 1.2} vgs {0.32 0.36 0.4}}
test file-name {a handle names its file and corner} -body {
    list [lookup::file $tt] [corner_of $ss]
} -result {{tests/cases/lookup/nfet_01v8_lvt/tt_1v2.csv tt_1v2} ss_1v2}
test unknown-handle {an unknown handle is refused} -body {
    lookup::value nohandle gm/id 0.15 10 27 0 0.2 0.3
} -returnCodes error -result {unknown table handle 'nohandle'}

# ---------------------------------------------------------------- interpolation

test value-off-grid {off the grid in vsb, vds and vgs: gm/gds 80.8, gm/id 17.42, vdsat 0.0585 V by hand} -body {
    set point {0.15 10 27 0.05 0.35 0.31}
    list [same [lookup::value $tt gm/gds {*}$point] 80.8] \
         [same [lookup::value $tt gm/id {*}$point] 17.42] \
         [same [lookup::value $tt vdsat {*}$point] 0.0585]
} -result {1 1 1}
test value-on-grid {on the grid the value equals the file's cell} -body {
    expr {[lookup::value $tt id/w 0.5 10 85 0.1 0.5 0.36] == [table_cell $ttfile 10e-6,0.5e-6,85,0.1,0.5,0.36 id/w\[A/m\]]}
} -result 1
test value-range-ends {at both ends of every voltage axis the value equals the cell} -body {
    list [expr {[lookup::value $tt vth 0.15 10 -40 0 0.1 0.3] == [table_cell $ttfile 10e-6,0.15e-6,-40,0,0.1,0.3 vth\[V\]]}] \
         [expr {[lookup::value $tt vth 0.5 10 85 0.2 1.2 0.42] == [table_cell $ttfile 10e-6,0.5e-6,85,0.2,1.2,0.42 vth\[V\]]}]
} -result {1 1}
test value-small {between sub-grid points: ft 3.2333e10 Hz, cgg/w 2.0925e-10 F/m, cdd/w 1.515e-10 F/m by hand} -body {
    set point {0.15 10 27 0.1 0.35 0.34}
    list [same [lookup::value $tt ft {*}$point] [expr {4.85e9 / 0.15}]] \
         [same [lookup::value $tt cgg/w {*}$point] 2.0925e-10] \
         [same [lookup::value $tt cdd/w {*}$point] 1.515e-10]
} -result {1 1 1}
test value-noise {gamma between sub-grid points: 1.04 by hand} -body {
    same [lookup::value $tt gamma 0.15 10 27 0.1 0.35 0.34] 1.04
} -result 1
test value-noise-empty {gamma next to the cell ngspice left empty is refused, line 912 (row 404 of the 10 um block) named} -body {
    lookup::value $tt gamma 0.5 10 27 0.1 0.3 0.38
} -returnCodes error -match glob -result {*tt_1v2.csv:912: ngspice gave no gamma* figure at*}
test value-noise-beside {flicker at the same point is filled: 1.04e-29 A2/Hz/m by hand} -body {
    same [lookup::value $tt flicker_1k/w 0.5 10 27 0.1 0.3 0.38] 1.04e-29
} -result 1
test value-noise-outside {gamma at vgs 0.31 V, inside the dc grid but below the small-signal sub-grid, is refused} -body {
    lookup::value $tt gamma 0.15 10 27 0 0.2 0.31
} -returnCodes error -match glob -result {*: vgs 0.31 V is outside the small-signal sub-grid 0.32 .. 0.4 V}
test value-small-outside {ft at vgs 0.41 V, inside the dc grid but above the small-signal sub-grid, is refused} -body {
    lookup::value $tt ft 0.15 10 27 0 0.2 0.41
} -returnCodes error -match glob -result {*: vgs 0.41 V is outside the small-signal sub-grid 0.32 .. 0.4 V}
test value-small-vds {cdd/w at vds 0.15 V lies between the sub-grid's 0.1 and 0.2 V and is their mean} -body {
    same [lookup::value $tt cdd/w 0.15 10 27 0 0.15 0.32] \
        [expr {([lookup::value $tt cdd/w 0.15 10 27 0 0.1 0.32] + [lookup::value $tt cdd/w 0.15 10 27 0 0.2 0.32]) / 2}]
} -result 1
test value-unknown-column {an unknown column is refused} -body {
    lookup::value $tt gm/vt 0.15 10 27 0 0.2 0.3
} -returnCodes error -match glob -result {unknown column 'gm/vt'*}
test value-non-number {vgs abc is refused by name} -body {
    lookup::value $tt gm/id 0.15 10 27 0 0.2 abc
} -returnCodes error -result {vgs 'abc' is no number}
test value-nan {vds NaN is refused by name} -body {
    lookup::value $tt gm/id 0.15 10 27 0 NaN 0.3
} -returnCodes error -result {vds 'NaN' is no number}

# ---------------------------------------------------------------- points past the grid

test vgs-below {vgs 1 mV below the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 0 0.2 0.299
} -returnCodes error -match glob -result {*: vgs 0.299 V is outside the grid 0.3 .. 0.42 V}
test vgs-above {vgs 1 mV above the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 0 0.2 0.421
} -returnCodes error -match glob -result {*: vgs 0.421 V is outside the grid 0.3 .. 0.42 V}
test vds-below {vds 1 mV below the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 0 0.099 0.3
} -returnCodes error -match glob -result {*: vds 0.099 V is outside the grid 0.1 .. 1.2 V}
test vds-above {vds 1 mV above the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 0 1.201 0.3
} -returnCodes error -match glob -result {*: vds 1.201 V is outside the grid 0.1 .. 1.2 V}
test vsb-below {vsb 1 mV below the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 -0.001 0.2 0.3
} -returnCodes error -match glob -result {*: vsb -0.001 V is outside the grid 0 .. 0.2 V}
test vsb-above {vsb 1 mV above the grid is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 27 0.201 0.2 0.3
} -returnCodes error -match glob -result {*: vsb 0.201 V is outside the grid 0 .. 0.2 V}
test l-off-grid {a length between the grid lengths is refused, axis named in um} -body {
    lookup::value $tt gm/id 0.2 10 27 0 0.2 0.3
} -returnCodes error -match glob -result {*: l 0.2 um is not on the grid (0.15, 0.5 um)}
test temp-off-grid {a temperature between the grid temperatures is refused, axis named} -body {
    lookup::value $tt gm/id 0.15 10 26 0 0.2 0.3
} -returnCodes error -match glob -result {*: temp 26 is not on the grid (-40, 27, 85)}

# ---------------------------------------------------------------- device figures

test scaled-per-width {id/w of 4 fingers, m 2 is the cell times 10e-6 * 4 * 2: 8e-5 * 1.1e-3 * exp(7.2) A} -body {
    same [lookup::scaled $tt id/w 4 2 0.15 10 27 0 0.2 0.36] [expr {8e-5 * 1.1e-3 * exp(7.2)}]
} -result 1
test scaled-ratio {gm/id is the same for any nf and m} -body {
    expr {[lookup::scaled $tt gm/id 4 2 0.15 10 27 0 0.2 0.36] == [lookup::value $tt gm/id 0.15 10 27 0 0.2 0.36]}
} -result 1
test scaled-bad-nf {nf 0 is refused} -body {
    lookup::scaled $tt id/w 0 2 0.15 10 27 0 0.2 0.36
} -returnCodes error -result {NF must be a positive integer, not '0'}
test scaled-bad-m {m 1.5 is refused} -body {
    lookup::scaled $tt id/w 4 1.5 0.15 10 27 0 0.2 0.36
} -returnCodes error -result {M must be a positive integer, not '1.5'}

# ---------------------------------------------------------------- groups of fingers

# The ss section moves the nfet_01v8_lvt threshold, so four 10 um fingers at L 0.15 um carry a
# term of their own; at tt the term is zero.
test shift-tt {the threshold term of four fingers is zero at tt} -body {
    lookup::shift $tt 0.15 10 4
} -result 0.0
test shift-ss {the threshold term of four 10 um fingers at ss is the kit's, decks::vth_shift} -body {
    set shift [lookup::shift $ss 0.15 10 4]
    list [expr {$shift > 0}] [same $shift [decks::vth_shift nfet_01v8_lvt ss 0.15 10 4]]
} -result {1 1}
test scaled-shifted {the figures of four fingers at ss are the table's one finger at VGS plus the term} -body {
    set shift [lookup::shift $ss 0.15 10 4]
    list [same [lookup::scaled $ss gm/id 4 1 0.15 10 27 0 0.2 0.33] [lookup::value $ss gm/id 0.15 10 27 0 0.2 [expr {0.33 + $shift}]]] \
         [same [lookup::scaled $ss id/w 4 1 0.15 10 27 0 0.2 0.33] [expr {[lookup::value $ss id/w 0.15 10 27 0 0.2 [expr {0.33 + $shift}]] * 4e-5}]]
} -result {1 1}
test current-log {the current of 4 fingers, m 2, at VGS 0.333 V off the grid is the exponential table's, 8e-5 * tt_idw A} -body {
    same [lookup::current $tt 4 2 0.15 10 27 0.05 0.35 0.333] [expr {8e-5 * 1e-3 * (1 + 0.5 * 0.35) * (1 - 0.05) * exp(0.333 / 0.05)}]
} -result 1
test current-inverse {vgs_at of a group at ss gives back the VGS at which lookup::current gave its current} -body {
    set current [lookup::current $ss 4 1 0.15 10 27 0.05 0.35 0.333]
    set vgs [lookup::vgs_at $ss id/w [expr {$current / 4e-5}] 0.15 10 27 0.05 0.35 4]
    expr {abs($vgs - 0.333) < 1e-9 ? "ok" : $vgs}
} -result ok
test current-outside {a group whose moved VGS leaves the grid is refused} -body {
    lookup::current $ss 4 1 0.15 10 27 0.05 0.35 0.42
} -returnCodes error -match glob -result {*: vgs 0.42* V is outside the grid 0.3 .. 0.42 V}
test current-bad-nf {nf 0 is refused} -body {
    lookup::current $tt 0 1 0.15 10 27 0.05 0.35 0.333
} -returnCodes error -result {NF must be a positive integer, not '0'}

# ---------------------------------------------------------------- vgs for a current density

# id/w of the tt table at l 0.15 um, 27 C, vsb 0.05 V, vds 0.35 V
proc tt_idw {vgs} { expr {1e-3 * (1 + 0.5 * 0.35) * (1 - 0.05) * exp($vgs / 0.05)} }

test vgs-at {vgs for the id/w of vgs 0.333 V off the grid in vsb and vds is 0.333 V} -body {
    set vgs [lookup::vgs_at $tt id/w [tt_idw 0.333] 0.15 10 27 0.05 0.35]
    expr {abs($vgs - 0.333) < 1e-9 ? "ok" : $vgs}
} -result ok
test vgs-at-above {a target 0.1 % above the id/w at the top of the vgs grid is refused} -body {
    lookup::vgs_at $tt id/w [expr {1.001 * [tt_idw 0.42]}] 0.15 10 27 0.05 0.35
} -returnCodes error -match glob -result {*: target * is outside the id/w* range *}
test vgs-at-below {a target 0.1 % below the id/w at the bottom of the vgs grid is refused} -body {
    lookup::vgs_at $tt id/w [expr {0.999 * [tt_idw 0.3]}] 0.15 10 27 0.05 0.35
} -returnCodes error -match glob -result {*: target * is outside the id/w* range *}
test vgs-at-falling {gm/id falls with vgs, so vgs_at on it is refused} -body {
    lookup::vgs_at $tt gm/id 17 0.15 10 27 0.05 0.35
} -returnCodes error -match glob -result {*: gm/id* does not rise with vgs from 0.34 to 0.36 V*}
test vgs-at-noise {vgs_at on gamma, a small-signal column, is refused} -body {
    lookup::vgs_at $tt gamma 1 0.15 10 27 0.05 0.35
} -returnCodes error -result {vgs_at takes a dc column, not the small-signal column gamma[1]}
test vgs-at-small {vgs_at on ft, a small-signal column, is refused} -body {
    lookup::vgs_at $tt ft 3e10 0.15 10 27 0.05 0.35
} -returnCodes error -result {vgs_at takes a dc column, not the small-signal column ft[Hz]}
test vgs-at-non-number {a target abc is refused by name} -body {
    lookup::vgs_at $tt id/w abc 0.15 10 27 0.05 0.35
} -returnCodes error -result {target 'abc' is no number}

# the tt table with id/w at l 0.15 um, 27 C, vsb 0, vds 0.2 V, vgs 0.3 V set to ZERO
proc zero_at_bottom {name zero} {
    set lines [read_lines $::ttfile]
    set line [lsearch -glob $lines 10e-6,0.15e-6,27,0,0.2,0.3,*]
    set cells [split [lindex $lines $line] ,]
    lset cells [lsearch -exact $tables::columns id/w\[A/m\]] $zero
    lookup::load [derived $name [expr {$line + 1}] [join $cells ,]]
}
test vgs-at-zero {an id/w of 0 at the bottom of the vgs grid is refused as not positive} -body {
    set table [zero_at_bottom zero_idw.csv 0]
    lookup::vgs_at $table id/w [expr {0.5 * [lookup::value $table id/w 0.15 10 27 0 0.2 0.32]}] 0.15 10 27 0 0.2
} -returnCodes error -match glob -result {*zero_idw.csv: id/w* is not positive at vgs 0.3 V at l 0.15 um, w 10 um, temp 27, vsb 0, vds 0.2}
test vgs-at-tiny {an id/w of 1e-30 A/m there is positive, so the vgs lies between 0.3 and 0.32 V} -body {
    set table [zero_at_bottom tiny_idw.csv 1e-30]
    set vgs [lookup::vgs_at $table id/w [expr {0.5 * [lookup::value $table id/w 0.15 10 27 0 0.2 0.32]}] 0.15 10 27 0 0.2]
    expr {$vgs > 0.3 && $vgs < 0.32 ? "ok" : $vgs}
} -result ok

# ---------------------------------------------------------------- worst corner

# gm/id at this point is 17.42 in tt and 16.42 in ss
set point {0.15 10 27 0.05 0.35 0.31}
proc shown {pick} { list [corner_of [lindex $pick 0]] [format %.6g [lindex $pick 1]] }

test worst-max-1 {max gm/id picks tt when tt comes first} -body {
    shown [lookup::worst [list $tt $ss] gm/id max {*}$point]
} -result {tt_1v2 17.42}
test worst-max-2 {max gm/id picks tt when tt comes last} -body {
    shown [lookup::worst [list $ss $tt] gm/id max {*}$point]
} -result {tt_1v2 17.42}
test worst-min-1 {min gm/id picks ss when ss comes last} -body {
    shown [lookup::worst [list $tt $ss] gm/id min {*}$point]
} -result {ss_1v2 16.42}
test worst-min-2 {min gm/id picks ss when ss comes first} -body {
    shown [lookup::worst [list $ss $tt] gm/id min {*}$point]
} -result {ss_1v2 16.42}
test worst-tie {two handles of one file tie, and the first is kept for max and min} -body {
    set again [lookup::load $ttfile]
    list [expr {[lindex [lookup::worst [list $again $tt] gm/id max {*}$point] 0] eq $again}] \
         [expr {[lindex [lookup::worst [list $tt $again] gm/id min {*}$point] 0] eq $tt}]
} -result {1 1}
test worst-empty {an empty handle list is refused} -body {
    lookup::worst {} gm/id max {*}$point
} -returnCodes error -result {no table handles to compare}
test worst-bad-sense {a sense other than max or min is refused} -body {
    lookup::worst [list $tt $ss] gm/id most {*}$point
} -returnCodes error -result {sense must be max or min, not 'most'}

# ss carries half the tt current density, so it needs 0.05 * ln 2 = 34.66 mV more vgs
set target [tt_idw 0.333]
set bias {0.15 10 27 0.05 0.35}
proc shown_vgs {pick} { list [corner_of [lindex $pick 0]] [format %.6f [lindex $pick 1]] }

test vgs-worst-max-1 {the most vgs is ss's when ss comes last} -body {
    shown_vgs [lookup::vgs_worst [list $tt $ss] $target max {*}$bias]
} -result {ss_1v2 0.367657}
test vgs-worst-max-2 {the most vgs is ss's when ss comes first} -body {
    shown_vgs [lookup::vgs_worst [list $ss $tt] $target max {*}$bias]
} -result {ss_1v2 0.367657}
test vgs-worst-min-1 {the least vgs is tt's when tt comes first} -body {
    shown_vgs [lookup::vgs_worst [list $tt $ss] $target min {*}$bias]
} -result {tt_1v2 0.333000}
test vgs-worst-min-2 {the least vgs is tt's when tt comes last} -body {
    shown_vgs [lookup::vgs_worst [list $ss $tt] $target min {*}$bias]
} -result {tt_1v2 0.333000}

# ---------------------------------------------------------------- widths

test widths {a table names its widths in um} -body {
    lookup::widths $tt
} -result {1.5 10}
test width-own-rows {the 1.5 um width is read from its own rows: id/w 0.75 of the 10 um width's, gm/id the same} -body {
    set point {0.15 27 0.05 0.35 0.31}
    lassign $point l temp vsb vds vgs
    list [same [lookup::value $tt id/w $l 1.5 $temp $vsb $vds $vgs] [expr {0.75 * [lookup::value $tt id/w $l 10 $temp $vsb $vds $vgs]}]] \
         [same [lookup::value $tt gm/id $l 1.5 $temp $vsb $vds $vgs] [lookup::value $tt gm/id $l 10 $temp $vsb $vds $vgs]]
} -result {1 1}
test width-scaled {id/w of 4 fingers of 1.5 um, m 2 is the 1.5 um cell times 1.5e-6 * 4 * 2} -body {
    same [lookup::scaled $tt id/w 4 2 0.15 1.5 27 0 0.2 0.36] [expr {1.2e-5 * 0.75 * 1.1e-3 * exp(7.2)}]
} -result 1
test width-unlisted {a width between the table's widths is refused with the table, the width and the widths named} -body {
    lookup::value $tt id/w 0.15 4 27 0 0.2 0.36
} -returnCodes error -result {tests/cases/lookup/nfet_01v8_lvt/tt_1v2.csv: width 4 um is not a table width (widths 1.5, 10 um)}
test width-just-off {a width 1 nm off the 10 um width is refused} -body {
    lookup::value $tt id/w 0.15 10.001 27 0 0.2 0.36
} -returnCodes error -match glob -result {*: width 10.001 um is not a table width (widths 1.5, 10 um)}
test length-in-metres {a length given in metres is refused by name} -body {
    lookup::value $tt id/w 0.15e-6 10 27 0 0.2 0.36
} -returnCodes error -result {l 0.15e-6 is in metres: lengths and widths are given in um (such as 0.5, not 0.5e-6)}
test width-in-metres {a width given in metres is refused by name} -body {
    lookup::vgs_at $tt id/w 1 0.15 10e-6 27 0 0.2
} -returnCodes error -result {w 10e-6 is in metres: lengths and widths are given in um (such as 0.5, not 0.5e-6)}
test length-smallest {a length of 0.01 um, the least that is not read as metres, is taken and refused as off the grid} -body {
    lookup::value $tt id/w 0.01 10 27 0 0.2 0.36
} -returnCodes error -match glob -result {*: l 0.01 um is not on the grid (0.15, 0.5 um)}
test width-not-number {a width that is no number is refused by name} -body {
    lookup::value $tt id/w 0.15 wide 27 0 0.2 0.36
} -returnCodes error -result {w 'wide' is no number}
test width-blocks {the two width blocks of the sound table read and check whole} -body {
    lookup::check [lookup::load $ttfile]
} -result 2
test width-lazy {a table opens before its rows are read: a garbled row is refused when its width is first read} -body {
    set table [lookup::load $cases/garbled/non_number.csv]
    list [lookup::widths $table] [catch {lookup::value $table vth 0.15 10 -40 0 0.1 0.3} message] $message
} -result {10 1 {tests/cases/lookup/garbled/non_number.csv:54: non-number 'abc' in column vth[V]}}
test width-list-missing {a table whose second line lists no widths is refused on line 2} -body {
    lookup::load $cases/garbled/no_widths.csv
} -returnCodes error -result {tests/cases/lookup/garbled/no_widths.csv:2: second line states no width list ('widths W1, W2, ... um')}
test width-list-falling {a width list that does not rise is refused on line 2} -body {
    lookup::load $cases/garbled/falling_widths.csv
} -returnCodes error -result {tests/cases/lookup/garbled/falling_widths.csv:2: the width list 10, 1.5 does not rise}
test width-list-garbled {a width list with a non-number is refused on line 2} -body {
    lookup::load [derived garbled_widths.csv 2 "# sky130_fd_pr__nfet_01v8_lvt at tt_1v2, widths 1.5, 1.5.1 um, synthetic"]
} -returnCodes error -result "[file join $work garbled_widths.csv]:2: width '1.5.1' of the width list is no positive number"
test width-block-missing {a listed width without rows is refused where its block should start} -body {
    lookup::load $cases/garbled/missing_block.csv
} -returnCodes error -result {tests/cases/lookup/garbled/missing_block.csv:4: the block of width 1.5 um starts with w '10e-6'}
test width-block-unlisted {rows of a width the second line does not list are refused} -body {
    lookup::load $cases/garbled/extra_block.csv
} -returnCodes error -result {tests/cases/lookup/garbled/extra_block.csv:508: rows after the block of the last listed width (1.5 um)}
test width-row-inside {a row of the 10 um width inside the 1.5 um block is refused when the blocks are read} -body {
    lookup::check [lookup::load $cases/garbled/width_inside.csv]
} -returnCodes error -match glob -result {tests/cases/lookup/garbled/width_inside.csv:*}

# ---------------------------------------------------------------- missing and garbled inputs

# Each garbled table opens and is refused when its rows are read.
proc read_whole {path} { lookup::check [lookup::load $path] }

test load-missing-column {a header without gm/gds is refused on line 3, column named} -body {
    lookup::load $cases/garbled/missing_column.csv
} -returnCodes error -result {tests/cases/lookup/garbled/missing_column.csv:3: header lacks column gm/gds[1]}
test load-non-number {vth 'abc' is refused on its line 54} -body {
    read_whole $cases/garbled/non_number.csv
} -returnCodes error -result {tests/cases/lookup/garbled/non_number.csv:54: non-number 'abc' in column vth[V]}
test load-nan {a NaN gamma on the sub-grid is refused on its line 12} -body {
    read_whole $cases/garbled/nan.csv
} -returnCodes error -result {tests/cases/lookup/garbled/nan.csv:12: non-number 'NaN' in column gamma[1]}
test load-inf {an Inf ft on the sub-grid is refused on its line 23} -body {
    read_whole $cases/garbled/inf.csv
} -returnCodes error -result {tests/cases/lookup/garbled/inf.csv:23: non-number 'Inf' in column ft[Hz]}
test load-empty-cgg {an empty cgg/w on the sub-grid is refused on its line 12} -body {
    read_whole $cases/garbled/empty_cgg.csv
} -returnCodes error -result {tests/cases/lookup/garbled/empty_cgg.csv:12: empty cell in column cgg/w[F/m] on the small-signal sub-grid (vsb 0, vds 0.2, vgs 0.32)}
test load-short-row {a row of 23 cells is refused on its line 34} -body {
    read_whole $cases/garbled/short_row.csv
} -returnCodes error -result {tests/cases/lookup/garbled/short_row.csv:34: row has 23 cells, 24 expected}
test load-short-grid {with row 100 missing, line 104 is the first that breaks the grid} -body {
    read_whole $cases/garbled/short_grid.csv
} -returnCodes error -match glob -result {tests/cases/lookup/garbled/short_grid.csv:104: row breaks the grid at vgs 0.36,*}
test load-swapped-rows {with rows 40 and 41 swapped, their full count still breaks the grid on line 44} -body {
    read_whole $cases/garbled/swapped_rows.csv
} -returnCodes error -match glob -result {tests/cases/lookup/garbled/swapped_rows.csv:44: row breaks the grid at vgs 0.42, where the grid expects * = (0.15e-6, -40, 0.1, 0.2, 0.4)}
test load-noise-off-grid {gamma filled at vsb 0.1 V, off the small-signal sub-grid, is refused on its line 32} -body {
    read_whole $cases/garbled/noise_off_grid.csv
} -returnCodes error -result {tests/cases/lookup/garbled/noise_off_grid.csv:32: small-signal cells filled off the small-signal sub-grid (vsb 0.1, vds 0.1, vgs 0.3)}
test load-single-axis {a table of one temperature is refused, axis named} -body {
    read_whole $cases/garbled/single_temp.csv
} -returnCodes error -match glob -result {*single_temp.csv:4: axis temp has the single value 27*}
test load-missing-file {a known corner without its file is refused, file named} -body {
    lookup::open $cases nfet_01v8_lvt ff_1v2
} -returnCodes error -result {tests/cases/lookup/nfet_01v8_lvt/ff_1v2.csv:1: no readable table file}
test load-old-order {a table in the former column order, ft after gm/gds, is refused on line 3} -body {
    lookup::load [derived old_order.csv 3 [join {w[m] l[m] temp[C] vsb[V] vds[V] vgs[V] id/w[A/m] gm/id[1/V] gm/gds[1]
        ft[Hz] cgg/w[F/m] cdd/w[F/m] cdg/w[F/m] csg/w[F/m] cgd/w[F/m] csd/w[F/m] cgs/w[F/m] cds/w[F/m] css/w[F/m]
        vth[V] vdsat[V] gamma[1] flicker_1k/w[A2/Hz/m] flicker_1M/w[A2/Hz/m]} ,]]
} -returnCodes error -match glob -result {*old_order.csv:3: header is not the table's column list w\[m\],l\[m\],*}
test load-one-width-header {a table of the former header, without the w column, is refused on line 3} -body {
    lookup::load [derived no_w.csv 3 [join [lrange $tables::columns 1 end] ,]]
} -returnCodes error -match glob -result {*no_w.csv:3: header lacks column w\[m\]}
test load-no-generator {a table whose first line is not the generator line is refused on line 1} -body {
    lookup::load [derived no_generator.csv 1 ""]
} -returnCodes error -match glob -result {*no_generator.csv:1: first line is not the generator line*}
test load-malformed-numbers {each malformed number in a dc cell is refused on its line 4} -body {
    set results {}
    foreach form {1.2.3 - 1e e5 .5 +1 1e5e3 1. --1 0x1 {1 } {}} {
        set path [derived malformed.csv 4 "1.5e-6,0.15e-6,-40,0,0.1,0.3,0.275128351442,16.5,55.5,$form,0.051[string repeat , 13]"]
        catch {read_whole $path} message
        lappend results [string match "*malformed.csv:4: * in column vth\\\[V\\\]" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}
test load-empty-vdsat {an empty vdsat, the last dc cell, is refused on its line 4} -body {
    read_whole [derived empty_vdsat.csv 4 "1.5e-6,0.15e-6,-40,0,0.1,0.3,0.275128351442,16.5,55.5,0.465,[string repeat , 13]"]
} -returnCodes error -match glob -result {*empty_vdsat.csv:4: empty cell in column vdsat\[V\]}

# line 12 is on the small-signal sub-grid: vsb 0, vds 0.2 V, vgs 0.32 V
proc on_subgrid {name cells {from ""}} {
    if {$from eq ""} { set from $::ttfile }
    set row [split [lindex [read_lines $from] 11] ,]
    foreach {column text} $cells { lset row [lsearch -exact $tables::columns $column] $text }
    return [derived $name 12 [join $row ,] $from]
}
proc with_ft {name text {from ""}} { on_subgrid $name [list ft\[Hz\] $text] $from }

test load-empty-ft {an empty ft on the sub-grid is refused on its line 12} -body {
    read_whole [with_ft empty_ft.csv ""]
} -returnCodes error -match glob -result {*empty_ft.csv:12: empty cell in column ft\[Hz\] on the small-signal sub-grid*}
test load-empty-cdd {an empty cdd/w on the sub-grid is refused on its line 12} -body {
    read_whole [on_subgrid empty_cdd.csv {cdd/w[F/m] {}}]
} -returnCodes error -match glob -result {*empty_cdd.csv:12: empty cell in column cdd/w\[F/m\] on the small-signal sub-grid*}
test load-empty-css {an empty css/w, the last capacitance, on the sub-grid is refused on its line 12} -body {
    read_whole [on_subgrid empty_css.csv {css/w[F/m] {}}]
} -returnCodes error -match glob -result {*empty_css.csv:12: empty cell in column css/w\[F/m\] on the small-signal sub-grid*}
test load-negative-capacitance {a signed capacitance, cds/w -2e-10 F/m, loads and reads back with its sign} -body {
    set table [lookup::load [on_subgrid negative_cds.csv {cds/w[F/m] -2e-10}]]
    lookup::value $table cds/w 0.15 1.5 -40 0 0.2 0.32
} -result -2e-10
test load-empty-noise {empty gamma and flicker cells on the sub-grid load, and gamma there is refused on use} -body {
    set table [lookup::load [on_subgrid empty_noise.csv {gamma[1] {} flicker_1k/w[A2/Hz/m] {} flicker_1M/w[A2/Hz/m] {}}]]
    list [lookup::check $table] [same [lookup::value $table cgg/w 0.15 1.5 -40 0 0.2 0.32] 2.01e-10] \
         [catch {lookup::value $table gamma 0.15 1.5 -40 0 0.2 0.32}]
} -result {2 1 1}
test load-large-finite {an ft of 1.79e308 Hz, just below the largest double, loads and reads back} -body {
    set table [lookup::load [with_ft large.csv 1.79e308]]
    lookup::value $table ft 0.15 1.5 -40 0 0.2 0.32
} -result 1.79e+308
test load-large-then-fault {after a sound 1.79e308 ft on line 12, the vth 'abc' on line 54 is still refused} -body {
    read_whole [with_ft large_abc.csv 1.79e308 $cases/garbled/non_number.csv]
} -returnCodes error -match glob -result {*large_abc.csv:54: non-number 'abc' in column vth\[V\]}
test load-overflow {an ft of 1.8e308 Hz, just past the largest double, is refused as non-finite on its line 12} -body {
    read_whole [with_ft overflow.csv 1.8e308]
} -returnCodes error -match glob -result {*overflow.csv:12: non-finite '1.8e308' in column ft\[Hz\]}
test load-1e999 {a 1e999 ft is refused as non-finite on its line 12} -body {
    read_whole [with_ft huge.csv 1e999]
} -returnCodes error -match glob -result {*huge.csv:12: non-finite '1e999' in column ft\[Hz\]}
test load-long-digits {an ft written as 1 and 400 zeros is refused as non-finite on its line 12} -body {
    read_whole [with_ft digits.csv 1[string repeat 0 400]]
} -returnCodes error -match glob -result {*digits.csv:12: non-finite '1000*' in column ft\[Hz\]}
test open-unknown-device {the device nokit is refused by name} -body {
    lookup::open $cases nokit tt_1v2
} -returnCodes error -match glob -result {unknown device 'nokit'*}
test open-unknown-corner {the corner tt_1v5 is refused by name} -body {
    lookup::open $cases nfet_01v8_lvt tt_1v5
} -returnCodes error -match glob -result {unknown corner 'tt_1v5'*}
test open-misplaced {the tt table filed as ff_1v2 is refused on its line 2} -body {
    file mkdir $work/tables/nfet_01v8_lvt
    file copy -force $ttfile $work/tables/nfet_01v8_lvt/ff_1v2.csv
    lookup::open $work/tables nfet_01v8_lvt ff_1v2
} -returnCodes error -match glob -result {*ff_1v2.csv:2: second line does not name sky130_fd_pr__nfet_01v8_lvt at ff_1v2}

cleanupTests
