# ------------------------------------------------------------------------------
# tables.test    device tables against fresh simulations
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/tables.tcl
source tcl/lookup.tcl
set work  [file join $root build test-tables]
set cases [file join $root tests cases tables]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- conditions

set corner tt_1v2
set vdd    1.2
set temp   27
set width  [expr {$decks::finger * 1e-6}]
set kt4    [expr {4 * $decks::boltzmann * ($temp + 273.15)}]
set twopi  [expr {2 * acos(-1)}]

# The bias points sit on the small-signal sub-grid (VSB 0.2 V, VDS 0.5 V, VGS a multiple of
# 40 mV), so every check reads a row with all sixteen cells. The pfet's values are magnitudes.
# device          l (um)  vsb (V)  vds (V)  vgs (V)
set bias {
    nfet_01v8_lvt  0.5     0.2      0.5      0.6
    pfet_01v8_lvt  0.5     0.2      0.5      0.52
    nfet_03v3_nvt  0.5     0.2      0.5      -0.08
}

# strong-inversion point of the vdsat check and the wrong length of the bin check
set strong_vgs 0.86
set wrong_l    0.35

# grid, dc columns, small-signal columns
set columns {
    l[m] temp[C] vsb[V] vds[V] vgs[V]
    id/w[A/m] gm/id[1/V] gm/gds[1] vth[V] vdsat[V]
    ft[Hz] cgg/w[F/m] cdd/w[F/m] gamma[1] flicker_1k/w[A2/Hz/m] flicker_1M/w[A2/Hz/m]
}

set spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"

# ---------------------------------------------------------------- table rows

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc grid_key {values} {
    return [join [lmap value $values { format %.6g $value }]]
}

# title and rows by grid values, read once
proc read_table {path} {
    global columns loaded
    if {[info exists loaded($path)]} { return $loaded($path) }
    if {![file isfile $path]} { error "no table $path: run make tables first" }
    set lines [split [read_text $path] \n]
    if {![string match #* [lindex $lines 0]] || ![string match #* [lindex $lines 1]]} {
        error "$path: lines 1 and 2 are not comments"
    }
    if {[lindex $lines 2] ne [join $columns ,]} { error "$path: line 3 is not the table header" }

    set rows [dict create]
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        if {$line eq ""} continue
        set cells [split $line ,]
        if {[llength $cells] != [llength $columns]} {
            error "$path:$number: [llength $cells] cells, [llength $columns] expected"
        }
        if {[catch {grid_key [lrange $cells 0 4]} key]} {
            error "$path:$number: a grid value is no number"
        }
        dict set rows $key [list $number $cells]
    }
    if {[dict size $rows] == 0} { error "$path: no rows" }
    set loaded($path) [list [lindex $lines 1] $rows]
    return $loaded($path)
}

# one row by column name without unit
proc row_at {path grid} {
    global columns
    lassign [read_table $path] title rows
    set key [grid_key $grid]
    if {![dict exists $rows $key]} { error "$path: no row at l, temp, vsb, vds, vgs = $key" }
    lassign [dict get $rows $key] number cells
    set row [dict create where $path:$number]
    foreach column $columns cell $cells { dict set row [regsub {\[.*} $column {}] $cell }
    return $row
}

proc check_title {path device} {
    set title [lindex [read_table $path] 0]
    if {![string match "# sky130_fd_pr__$device at $::corner:*" $title]} {
        error "$path: line 2 names no sky130_fd_pr__$device at $::corner"
    }
}

# row of DEVICE at 27 C, L in um
proc table_row {device l vsb vds vgs} {
    set path [file join build tables $device $::corner.csv]
    check_title $path $device
    return [row_at $path [list [expr {$l * 1e-6}] $::temp $vsb $vds $vgs]]
}

proc cell {row column} {
    if {![dict exists $row $column]} { error "[dict get $row where]: no column $column" }
    set value [dict get $row $column]
    if {$value eq ""} { error "[dict get $row where]: $column is empty" }
    if {![string is double -strict $value]} { error "[dict get $row where]: $column '$value' is no number" }
    return $value
}

proc bias_of {device} {
    foreach {name l vsb vds vgs} $::bias {
        if {$name eq $device} { return [list $l $vsb $vds $vgs] }
    }
    error "no bias point of $device"
}

# ---------------------------------------------------------------- checks

# {holds text} of a table figure within BOUND (a fraction) of its fresh figure
proc near {label table fresh bound} {
    if {$fresh == 0} { error "$label: the fresh figure is zero" }
    set error [expr {double($table - $fresh) / abs($fresh)}]
    list [expr {abs($error) <= $bound}] \
        [format "%s: table %.6g, fresh %.6g, error %+.3g %% (bound %g %%)" \
             $label $table $fresh [expr {100 * $error}] [expr {100 * $bound}]]
}

# {holds text} of two voltages within BOUND volts
proc volts_near {label table fresh bound} {
    set error [expr {$table - $fresh}]
    list [expr {abs($error) <= $bound}] \
        [format "%s: table %.4f V, fresh %.4f V, error %+.1f mV (bound %g mV)" \
             $label $table $fresh [expr {1e3 * $error}] [expr {1e3 * $bound}]]
}

proc above {label high low} {
    list [expr {$high > $low}] [format "%s: %.6g above %.6g" $label $high $low]
}

proc inside {label value low high} {
    list [expr {$value >= $low && $value <= $high}] [format "%s: %.6g in %g to %g" $label $value $low $high]
}

# texts of the checks that fail
proc failing {checks} {
    set texts {}
    foreach check $checks {
        lassign $check holds text
        if {!$holds} { lappend texts $text }
    }
    return $texts
}

# "ok" when every check holds, else the text of every check; the texts go to checks.txt
proc verdict {test checks} {
    set f [open [file join $::work checks.txt] a]
    foreach check $checks { puts $f "$test  [lindex $check 1]" }
    close $f
    if {[llength [failing $checks]]} { return [lmap check $checks { lindex $check 1 }] }
    return ok
}

# ---------------------------------------------------------------- sweeps

# {x y} pairs of a wrdata file of one real vector
proc read_pairs {path} {
    if {![file readable $path]} { error "no sweep $path" }
    set pairs {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "$path:$number: not two numbers: $line"
        }
        lappend pairs $words
    }
    if {[llength $pairs] < 3} { error "$path: [llength $pairs] points, at least 3 needed" }
    return $pairs
}

# {vgs id gm} at the greatest central-difference gm of a rising VGS sweep; the first of equals
proc peak_gm {pairs} {
    if {[llength $pairs] < 3} { error "a sweep of [llength $pairs] points has no gm" }
    set best {}
    for {set k 1} {$k < [llength $pairs] - 1} {incr k} {
        lassign [lindex $pairs [expr {$k - 1}]] v0 i0
        lassign [lindex $pairs $k]              v1 i1
        lassign [lindex $pairs [expr {$k + 1}]] v2 i2
        if {$v1 <= $v0 || $v2 <= $v1} { error "the sweep does not rise at VGS $v1" }
        set gm [expr {double($i2 - $i0) / ($v2 - $v0)}]
        if {$best eq "" || $gm > [lindex $best 2]} { set best [list $v1 $i1 $gm] }
    }
    return $best
}

# linear extrapolation of the drain current at its greatest gm
proc extrapolated_vth {pairs vds} {
    lassign [peak_gm $pairs] vgs id gm
    if {$gm <= 0} { error "no rising current in the sweep" }
    return [expr {$vgs - $id / $gm - $vds / 2.0}]
}

# frequency where a falling gain passes 1, log-log between the points either side
proc unity_crossing {pairs} {
    lassign [lindex $pairs 0] f0 g0
    if {$g0 < 1} { error "the gain is below 1 at the first frequency ($g0 at $f0 Hz)" }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair f1 g1
        if {$f1 <= 0 || $g1 <= 0} { error "no log of gain $g1 at $f1 Hz" }
        if {$g1 < 1} {
            set share [expr {log($g0) / (log($g0) - log($g1))}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
        lassign $pair f0 g0
    }
    error "the gain never falls below 1 (down to $g0 at $f0 Hz)"
}

# ---------------------------------------------------------------- fresh decks

# One instance in the kit's own form. The pfet's source is at VDD and every source is turned
# so that its value is the table's magnitude, so -i(vd) is the drain current of either type.
proc fresh_deck {title device l vsb vds vgs ac control} {
    global vdd
    set sign [dict get [decks::device $device] sign]
    if {$sign > 0} {
        lassign [list 0 {g s} {dd s} {s b}] top gate drain bulk
    } else {
        lassign [list $vdd {s g} {s dd} {b s}] top gate drain bulk
    }
    set gate_ac  [expr {$ac eq "gate"  ? " ac 1" : ""}]
    set drain_ac [expr {$ac eq "drain" ? " ac 1" : ""}]

    set d "* tables.test $title: sky130_fd_pr__$device, L $l um, |VGS| $vgs V, |VDS| $vds V, |VSB| $vsb V\n"
    append d [decks::section tt] \n
    append d ".temp $::temp\n\n"
    append d [format "%-7s %-3s %-3s dc %s\n"   vs     s 0 $top]
    append d [format "%-7s %-3s %-3s dc %s%s\n" vg     {*}$gate  $vgs $gate_ac]
    append d [format "%-7s %-3s %-3s dc %s%s\n" vd     {*}$drain $vds $drain_ac]
    append d [format "%-7s %-3s %-3s dc %s\n"   vb     {*}$bulk  $vsb]
    append d [format "%-7s %-3s %-3s dc 0\n"    vsense dd d]
    append d [format "%-7s %-3s %-3s vsense 1\n" hsense z 0]
    append d "xm1 d g s b sky130_fd_pr__$device l=$l w=$decks::finger nf=1\n"
    append d "\n.control\n"
    foreach line [split [string trim $control] \n] {
        append d [string map [list DUT m.xm1.msky130_fd_pr__$device] [string trim $line]] \n
    }
    append d "echo \"tables deck done\"\n.endc\n.end\n"
    return $d
}

set runs [dict create]
proc plan {name device l vsb vds vgs ac control} {
    dict set ::runs $name [fresh_deck $name $device $l $vsb $vds $vgs $ac $control]
}

# Writes every planned deck and its .spiceinit into a folder of its own and runs them all at once.
proc run_all {} {
    global runs work spiceinit
    set script ""
    dict for {name deck} $runs {
        set dir [file join $work $name]
        file mkdir $dir
        foreach {file text} [list .spiceinit $spiceinit deck.sp $deck] {
            set f [open [file join $dir $file] w]
            puts -nonewline $f $text
            close $f
        }
        append script "(cd '$dir' && SPICE_USERINIT_DIR='$dir' ngspice -b deck.sp\
            > ngspice.log 2>&1; echo \$? > rc) &\n"
    }
    append script "wait\n"
    exec sh -c $script
}

# Printed scalars of a run that ended cleanly. The runs go in parallel rather than through
# tables::ngspice, so the Error check here is a copy of its own; run-error-line tests it.
proc figures {name} {
    set dir [file join $::work $name]
    if {![file readable [file join $dir rc]]} { error "$name: ngspice did not run" }
    set rc [string trim [read_text [file join $dir rc]]]
    set log [file join $dir ngspice.log]
    set text [read_text $log]

    # Error lines, own copy of the tables::ngspice check
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\y} $line]} { error "$log:$number: $line" }
    }
    if {$rc != 0} { error "$name: ngspice exit $rc" }
    if {![string match "*tables deck done*" $text]} { error "$log: the deck did not run to its end" }
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} { error "$log: $key = $value is no number" }
        dict set values $key $value
    }
    return $values
}

proc figure {values key} {
    if {![dict exists $values $key]} { error "no figure $key in the run's log" }
    return [dict get $values $key]
}

# ---------------------------------------------------------------- runs

set op_control {
    op
    let id  = -i(vd)
    let gm  = @DUT[gm]
    let gds = @DUT[gds]
    print id gm gds
}

foreach device [decks::device_names] {
    lassign [bias_of $device] l vsb vds vgs
    plan bin-$device $device $l $vsb $vds $vgs none $op_control
}
lassign [bias_of nfet_01v8_lvt] l vsb vds vgs
plan bin-wrong-length nfet_01v8_lvt $wrong_l $vsb $vds $vgs none $op_control

# off the grid in VSB, VDS and VGS, inside the small-signal sub-grid's range
set between {0.15 0.45 0.61}
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    lassign $between vsb vds vgs
    plan interpolation-$device $device 0.5 $vsb $vds $vgs gate {
        op
        let id  = -i(vd)
        let gm  = @DUT[gm]
        print id gm
        ac lin 1 1e6 1e6
        let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
        print cgg
    }
}

# drain current at the bias and 5 mV either side of it
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    lassign [bias_of $device] l vsb vds vgs
    plan terminal-$device $device $l $vsb $vds $vgs none [subst {
        op
        let id = -i(vd)
        print id
        alter vg dc=[expr {$vgs + 0.005}]
        op
        let id_up = -i(vd)
        print id_up
        alter vg dc=[expr {$vgs - 0.005}]
        op
        let id_down = -i(vd)
        print id_down
    }]
}

foreach device [decks::device_names] {
    lassign [bias_of $device] l vsb vds vgs
    plan cgg-ac-$device $device $l $vsb $vds $vgs gate {
        ac lin 1 1e6 1e6
        let ig = imag(i(vg))
        print ig
    }
}
lassign [bias_of nfet_01v8_lvt] l vsb vds vgs
plan cdd-ac nfet_01v8_lvt $l $vsb $vds $vgs drain {
    ac lin 1 1e6 1e6
    let idr = imag(i(vd))
    print idr
}
plan ft-crossing nfet_01v8_lvt $l $vsb $vds $vgs gate {
    ac dec 40 1e7 1e11
    let gain = mag(i(vd)) / mag(i(vg))
    wrdata gain.txt gain
}
set noise_control {
    op
    let gm = @DUT[gm]
    print gm
    noise v(z) vg lin 2 1e3 1e8 1
    setplot noise1
    let total_1k     = onoise_spectrum[0]
    let total_100m   = onoise_spectrum[1]
    let flicker_100m = onoise.DUT.1overf[1]
    print total_1k total_100m flicker_100m
}
# ngspice takes the noise input from a source with an ac value, so the gate carries one.
plan gamma-noise   nfet_01v8_lvt $l $vsb $vds $vgs gate $noise_control
plan flicker-noise nfet_01v8_lvt $l $vsb $vds $vgs gate $noise_control
plan vth-extraction nfet_01v8_lvt $l $vsb 0.05 $vgs none {
    dc vg 0 1.2 0.005
    let id = -i(vd)
    wrdata id.txt id
}
# the native conducts from below -0.4 V, so its sweep starts there
plan vth-native nfet_03v3_nvt 0.5 0 0.05 0 none {
    dc vg -0.4 1.2 0.005
    let id = -i(vd)
    wrdata id.txt id
}
plan vdsat-strong nfet_01v8_lvt $l $vsb $vds $strong_vgs none $op_control

# runs that must be refused
plan run-nokit nfet_01v8_lvt $l $vsb $vds $vgs none $op_control
dict set runs run-nokit [string map {{b sky130_fd_pr__nfet_01v8_lvt l=} {b nokit l=}} [dict get $runs run-nokit]]
plan run-error-line nfet_01v8_lvt $l $vsb $vds $vgs none "[string trim $op_control]\nlet missing = nosuch\[0\]"
plan run-no-end nfet_01v8_lvt $l $vsb $vds $vgs none $op_control
dict set runs run-no-end [string map {{echo "tables deck done"} {}} [dict get $runs run-no-end]]

run_all

# ---------------------------------------------------------------- row reader

test row-missing-table {a table file that does not exist fails and says to run make tables} -body {
    row_at $cases/none.csv {5e-7 27 0.2 0.5 0.6}
} -returnCodes error -match glob -result {*run make tables first*}
test row-columns {the column list of this file is tables::columns of the writer, in its order} -body {
    expr {[join $columns ,] eq [join $tables::columns ,]}
} -result 1
test row-by-value {a row is found by its grid values whatever their spelling (0.5e-6 against 5e-07, 0.60 against 0.6)} -body {
    set row [row_at $cases/rows.csv {5e-07 27 0.20 0.5 0.60}]
    list [cell $row gm/id] [cell $row vth] [cell $row ft] [cell $row cgg/w] [cell $row gamma]
} -result {17.9486 0.551383 1.84297e+09 2.83215e-09 1.63685}
test row-absent {a grid point the file does not hold fails} -body {
    row_at $cases/rows.csv {5e-7 27 0.2 0.5 0.64}
} -returnCodes error -match glob -result {*no row at*0.64}
test row-off-sub-grid {an empty ft cell of a row off the small-signal sub-grid is refused, not read as zero} -body {
    cell [row_at $cases/rows.csv {5e-7 27 0.2 0.5 0.58}] ft
} -returnCodes error -match glob -result {*rows.csv:5: ft is empty}
test row-nan-cell {an empty gamma cell on the sub-grid, where ngspice gave NaN, is refused} -body {
    cell [row_at $cases/rows.csv {5e-7 27 0.2 0.5 0.56}] gamma
} -returnCodes error -match glob -result {*rows.csv:4: gamma is empty}
test row-garbled-cell {a cell that is no number is refused} -body {
    cell [row_at $cases/rows.csv {5e-7 27 0.2 0.5 0.62}] gm/id
} -returnCodes error -match glob -result {*rows.csv:7: gm/id*'abc' is no number}
test row-no-column {a header without the gm/gds column fails} -body {
    row_at $cases/no_column.csv {5e-7 27 0.2 0.5 0.6}
} -returnCodes error -match glob -result {*line 3 is not the table header}
test row-garbled-grid {a grid value that is no number fails} -body {
    row_at $cases/garbled_grid.csv {5e-7 27 0.2 0.5 0.58}
} -returnCodes error -match glob -result {*garbled_grid.csv:5: a grid value is no number}
test row-short {a row with fewer cells than the header fails} -body {
    row_at $cases/short_row.csv {5e-7 27 0.2 0.5 0.58}
} -returnCodes error -match glob -result {*short_row.csv:5: 10 cells, 16 expected}
test row-title {a file whose line 2 names its device and corner is taken} -body {
    check_title $cases/rows.csv nfet_01v8_lvt
} -result {}
test row-wrong-title {a file whose line 2 names another device fails} -body {
    check_title $cases/rows.csv pfet_01v8_lvt
} -returnCodes error -match glob -result {*line 2 names no sky130_fd_pr__pfet_01v8_lvt at tt_1v2}

# ---------------------------------------------------------------- checks and sweeps

test near-inside {an error of 1.99 % holds against a 2 % bound, above and below} -body {
    list [lindex [near x 101.99 100 0.02] 0] [lindex [near x 98.01 100 0.02] 0]
} -result {1 1}
test near-past {an error of 2.01 % fails a 2 % bound, above and below} -body {
    list [lindex [near x 102.01 100 0.02] 0] [lindex [near x 97.99 100 0.02] 0]
} -result {0 0}
test near-sign {a table figure of the wrong sign fails} -body {
    lindex [near x -100 100 0.02] 0
} -result 0
test volts-near-limits {61 mV fails a 60 mV bound and 59 mV holds, either way round} -body {
    list [lindex [volts_near x 0.559 0.5 0.06] 0] [lindex [volts_near x 0.441 0.5 0.06] 0] \
        [lindex [volts_near x 0.561 0.5 0.06] 0] [lindex [volts_near x 0.439 0.5 0.06] 0]
} -result {1 1 0 0}
test verdict-figures {a failing check returns the figures of every check} -body {
    verdict verdict-figures [list [near a 1 1 0.01] [near b 2 1 0.01]]
} -result {{a: table 1, fresh 1, error +0 % (bound 1 %)} {b: table 2, fresh 1, error +100 % (bound 1 %)}}
test peak-first {the greatest gm is found when it comes first} -body {
    peak_gm {{0 0} {1 3} {2 4} {3 4.5}}
} -result {1 3 2.0}
test peak-last {the greatest gm is found when it comes last} -body {
    peak_gm {{0 0} {1 0.5} {2 1.5} {3 4.5}}
} -result {2 1.5 2.0}
test peak-falling {a sweep whose VGS does not rise fails} -body {
    peak_gm {{0 0} {1 1} {0.5 2} {2 3}}
} -returnCodes error -match glob -result {*does not rise*}
test vth-of-line {the extrapolation of id = 2 mS (VGS - 0.4) is 0.4 V less VDS/2} -body {
    format %.4f [extrapolated_vth {{0.4 0} {0.5 2e-4} {0.6 4e-4} {0.7 6e-4}} 0.05]
} -result 0.3750
test sweep-garbled {a sweep line that is not two numbers fails} -body {
    read_pairs $cases/sweep_garbled.txt
} -returnCodes error -match glob -result {*sweep_garbled.txt:3: not two numbers*}
test sweep-short {a sweep of two points fails} -body {
    read_pairs $cases/sweep_short.txt
} -returnCodes error -match glob -result {*2 points, at least 3 needed}
test sweep-missing {a sweep file that does not exist fails} -body {
    read_pairs $cases/none.txt
} -returnCodes error -match glob -result {no sweep*}
test crossing-between {a gain of 1 GHz / f crosses 1 at 1 GHz between points a decade either side} -body {
    format %.6g [unity_crossing {{1e7 100} {1e8 10} {1e10 0.1}}]
} -result 1e+09
test crossing-none {a gain that stays above 1 fails} -body {
    unity_crossing {{1e7 100} {1e8 10} {1e9 2}}
} -returnCodes error -match glob -result {*never falls below 1*}
test crossing-below {a gain already below 1 at the first point fails} -body {
    unity_crossing {{1e7 0.5} {1e8 0.1}}
} -returnCodes error -match glob -result {*below 1 at the first frequency*}

# ---------------------------------------------------------------- runs refused

test run-nokit {a deck whose instance names the kit nokit fails on its error line} -body {
    figures run-nokit
} -returnCodes error -match glob -result {*Error: unknown subckt: xm1 d g s b nokit*}
test run-error-line {a deck that ends but logs an Error line fails on that line} -body {
    figures run-error-line
} -returnCodes error -match glob -result {*ngspice.log:*: Error: RHS "nosuch\[0\]" invalid}
test run-no-end {a deck that does not print its closing line fails} -body {
    figures run-no-end
} -returnCodes error -match glob -result {*the deck did not run to its end}
test run-not-planned {a run that was never started fails} -body {
    figures run-none
} -returnCodes error -match glob -result {run-none: ngspice did not run}
test run-spiceinit {every run folder holds exactly the five start-up lines} -body {
    set differ {}
    dict for {name deck} $runs {
        if {[read_text [file join $work $name .spiceinit]] ne $spiceinit} { lappend differ $name }
    }
    set differ
} -result {}

# ---------------------------------------------------------------- bins

# gm/id and gm/gds of the L row of DEVICE against a fresh run
proc bin_checks {run device l} {
    lassign [bias_of $device] - vsb vds vgs
    set row [table_row $device $l $vsb $vds $vgs]
    set fresh [figures $run]
    set id [figure $fresh id]
    set gm [figure $fresh gm]
    list [near gm/id  [cell $row gm/id]  [expr {$gm / $id}]                  0.02] \
         [near gm/gds [cell $row gm/gds] [expr {$gm / [figure $fresh gds]}] 0.02]
}

foreach device [decks::device_names] {
    lassign [bias_of $device] l vsb vds vgs
    test bin-$device "gm/id and gm/gds of the $device row at L $l um, VGS $vgs V, VDS $vds V, VSB $vsb V\
            are within 2 % of a fresh single-instance op" -body {
        verdict bin-$device [bin_checks bin-$device $device [lindex [bias_of $device] 0]]
    } -result ok
}

test bin-wrong-length "the nfet_01v8_lvt L 0.5 um row against a fresh L $wrong_l um instance is more than 2 % off" -body {
    set checks [bin_checks bin-wrong-length nfet_01v8_lvt 0.5]
    verdict bin-wrong-length $checks
    expr {[llength [failing $checks]] ? "differs" : [lmap check $checks { lindex $check 1 }]}
} -result differs

# ---------------------------------------------------------------- interpolation

foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    lassign $between vsb vds vgs
    test interpolation-$device "lookup::value of the $device table at L 0.5 um, VSB $vsb V, VDS $vds V, VGS $vgs V\
            (off the grid on all three) gives id/w, gm/id and cgg/w within 2 % of a fresh run at that bias" -body {
        set table [lookup::open [file join $root build tables] $device $corner]
        set fresh [figures interpolation-$device]
        set id [figure $fresh id]
        verdict interpolation-$device [list \
            [near id/w  [lookup::value $table id/w  0.5e-6 $temp $vsb $vds $vgs] [expr {abs($id) / $width}] 0.02] \
            [near gm/id [lookup::value $table gm/id 0.5e-6 $temp $vsb $vds $vgs] [expr {[figure $fresh gm] / abs($id)}] 0.02] \
            [near cgg/w [lookup::value $table cgg/w 0.5e-6 $temp $vsb $vds $vgs] [expr {[figure $fresh cgg] / $width}] 0.02]]
    } -result ok
}

# ---------------------------------------------------------------- current and gm at the terminals

foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    lassign [bias_of $device] l vsb vds vgs
    test terminal-$device "id/w of the $device row is within 1 % of the fresh drain current / 10 um and\
            gm/id within 2 % of the current's slope over VGS +-5 mV" -body {
        lassign [bias_of $device] l vsb vds vgs
        set row [table_row $device $l $vsb $vds $vgs]
        set fresh [figures terminal-$device]
        set id [figure $fresh id]
        set gm [expr {([figure $fresh id_up] - [figure $fresh id_down]) / 0.01}]
        verdict terminal-$device [list \
            [near id/w  [cell $row id/w]  [expr {$id / $width}] 0.01] \
            [near gm/id [cell $row gm/id] [expr {$gm / $id}]    0.02]]
    } -result ok
}

# ---------------------------------------------------------------- capacitances and ft

set nfet [bias_of nfet_01v8_lvt]

test sub-grid-cells "the bias rows hold ft, cgg/w and cdd/w, and the nfet_01v8_lvt row at VGS $strong_vgs V,\
        off the sub-grid, holds none of the six small-signal cells" -body {
    set filled {}
    foreach device [decks::device_names] {
        set row [table_row $device {*}[bias_of $device]]
        foreach column {ft cgg/w cdd/w} { lappend filled [expr {[dict get $row $column] ne ""}] }
    }
    lassign $nfet l vsb vds
    set row [table_row nfet_01v8_lvt $l $vsb $vds $strong_vgs]
    list [lsort -unique $filled] [lmap column {ft cgg/w cdd/w gamma flicker_1k/w flicker_1M/w} { dict get $row $column }]
} -result {1 {{} {} {} {} {} {}}}

foreach device [decks::device_names] {
    lassign [bias_of $device] l vsb vds vgs
    test cgg-ac-$device "total cgg/w of the $device sub-grid row (L $l um, VGS $vgs V, VDS $vds V, VSB $vsb V)\
            is within 5 % of a fresh .ac imaginary gate current / (2 pi 1 MHz 1 V) / 10 um, drain held" -body {
        set row [table_row $device {*}[bias_of $device]]
        set cgg [expr {-[figure [figures cgg-ac-$device] ig] / ($twopi * 1e6) / $width}]
        verdict cgg-ac-$device [list [near cgg/w [cell $row cgg/w] $cgg 0.05]]
    } -result ok
}
test cdd-ac {total cdd/w of the nfet_01v8_lvt sub-grid row is within 10 % of a fresh .ac imaginary drain current / (2 pi 1 MHz 1 V) / 10 um, gate held} -body {
    set row [table_row nfet_01v8_lvt {*}$nfet]
    set cdd [expr {-[figure [figures cdd-ac] idr] / ($twopi * 1e6) / $width}]
    verdict cdd-ac [list [near cdd/w [cell $row cdd/w] $cdd 0.10]]
} -result ok
test ft-row {ft of every bias row is gm / (2 pi cgg) of the same row, (gm/id) (id/w) / (2 pi cgg/w), within 0.1 %} -body {
    set checks {}
    foreach device [decks::device_names] {
        set row [table_row $device {*}[bias_of $device]]
        set ft [expr {[cell $row gm/id] * [cell $row id/w] / ($twopi * [cell $row cgg/w])}]
        lappend checks [near "$device ft against the row's own gm / (2 pi cgg)" [cell $row ft] $ft 0.001]
    }
    verdict ft-row $checks
} -result ok
test ft-crossing {ft of the nfet_01v8_lvt sub-grid row, gm / (2 pi cgg) with the total cgg, is within 15 % of the fresh .ac crossing of |id/ig| = 1, drain held} -body {
    set row [table_row nfet_01v8_lvt {*}$nfet]
    figures ft-crossing
    set crossing [unity_crossing [read_pairs [file join $work ft-crossing gain.txt]]]
    verdict ft-crossing [list [near ft [cell $row ft] $crossing 0.15]]
} -result ok

# ---------------------------------------------------------------- noise

test gamma-noise {gamma of nfet_01v8_lvt is within 5 % of the fresh drain noise at 100 MHz / (4 k T gm), flicker below 1 % of it} -body {
    set row [table_row nfet_01v8_lvt {*}$nfet]
    set fresh [figures gamma-noise]
    set thermal [expr {[figure $fresh total_100m] ** 2}]
    verdict gamma-noise [list \
        [near gamma [cell $row gamma] [expr {$thermal / ($kt4 * [figure $fresh gm])}] 0.05] \
        [inside "flicker share at 100 MHz" [expr {[figure $fresh flicker_100m] ** 2 / $thermal}] 0 0.01]]
} -result ok
test flicker-noise {flicker_1k/w of nfet_01v8_lvt is within 5 % of the fresh noise at 1 kHz less the 100 MHz floor, / 10 um} -body {
    set row [table_row nfet_01v8_lvt {*}$nfet]
    set fresh [figures flicker-noise]
    set flicker [expr {([figure $fresh total_1k] ** 2 - [figure $fresh total_100m] ** 2) / $width}]
    verdict flicker-noise [list [near flicker_1k/w [cell $row flicker_1k/w] $flicker 0.05]]
} -result ok

# ---------------------------------------------------------------- vth and vdsat

test vth-extraction {vth of nfet_01v8_lvt at VDS 50 mV is within 60 mV of VGS - ID/gm - VDS/2 at the greatest gm of a fresh sweep} -body {
    lassign $nfet l vsb
    figures vth-extraction
    set pairs [read_pairs [file join $work vth-extraction id.txt]]
    set vth [extrapolated_vth $pairs 0.05]
    set grid_vgs [decks::volts [expr {round([lindex [peak_gm $pairs] 0] / 0.02) * 0.02}]]
    set row [table_row nfet_01v8_lvt $l $vsb 0.05 $grid_vgs]
    verdict vth-extraction [list [volts_near vth [cell $row vth] $vth 0.06]]
} -result ok
test vth-native {vth of nfet_03v3_nvt at L 0.5 um, VSB 0, VDS 50 mV is negative and within 100 mV of VGS - ID/gm - VDS/2 at the greatest gm of a fresh sweep (BSIM4's output and the extrapolation differ by about 70 mV for this device)} -body {
    figures vth-native
    set pairs [read_pairs [file join $work vth-native id.txt]]
    set vth [extrapolated_vth $pairs 0.05]
    set row [table_row nfet_03v3_nvt 0.5 0 0.05 0]
    verdict vth-native [list [above "0 over the table's vth" 0 [cell $row vth]] [volts_near vth [cell $row vth] $vth 0.1]]
} -result ok
test vth-body-sense {vth at VSB 0.4 V lies above vth at VSB 0 for nfet_01v8_lvt and pfet_01v8_lvt} -body {
    set checks {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        lassign [bias_of $device] l - vds vgs
        lappend checks [above "$device vth at VSB 0.4 V over VSB 0" \
            [cell [table_row $device $l 0.4 $vds $vgs] vth] [cell [table_row $device $l 0 $vds $vgs] vth]]
    }
    verdict vth-body-sense $checks
} -result ok
test vdsat-strong "vdsat of nfet_01v8_lvt at VGS $strong_vgs V (VGS - vth near 0.3 V) is within 35 % of 2 / (gm/id) of a fresh op" -body {
    lassign $nfet l vsb vds
    set row [table_row nfet_01v8_lvt $l $vsb $vds $strong_vgs]
    set fresh [figures vdsat-strong]
    set hand [expr {2 / ([figure $fresh gm] / [figure $fresh id])}]
    verdict vdsat-strong [list \
        [inside "VGS - vth" [expr {$strong_vgs - [cell $row vth]}] 0.25 0.35] \
        [near vdsat [cell $row vdsat] $hand 0.35]]
} -result ok
test vdsat-sense "vdsat of nfet_01v8_lvt at VGS $strong_vgs V lies above vdsat at VGS [lindex $nfet 3] V" -body {
    lassign $nfet l vsb vds vgs
    verdict vdsat-sense [list [above "vdsat at $strong_vgs V over $vgs V" \
        [cell [table_row nfet_01v8_lvt $l $vsb $vds $strong_vgs] vdsat] \
        [cell [table_row nfet_01v8_lvt $l $vsb $vds $vgs] vdsat]]]
} -result ok

# ---------------------------------------------------------------- passives

# {header-list rows} of a small CSV, comment lines skipped
proc small_csv {path} {
    if {![file readable $path]} { error "no table $path (run make tables first)" }
    set rows {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {[string match #* $line]} { continue }
        lappend rows [split $line ,]
    }
    return [list [lindex $rows 0] [lrange $rows 1 end]]
}

# cell of the first row whose leading cells match KEY
proc small_cell {path key column} {
    lassign [small_csv $path] head rows
    set k [lsearch -exact $head $column]
    if {$k < 0} { error "$path has no column $column" }
    foreach row $rows {
        set match 1
        foreach want $key have [lrange $row 0 [expr {[llength $key] - 1}]] {
            if {$want != $have} { set match 0; break }
        }
        if {$match} { return [lindex $row $k] }
    }
    error "$path has no row $key"
}

# resistance of one res_xhigh_po at 0.1 V, by the kit's own .lib section
proc section_resistance {name section width l temp} {
    set lib [decks::kit_lib]
    set dir [file join $::work $name]
    set deck "* $width L $l at section $section\n.lib $lib $section\n.temp $temp\n"
    append deck "v1 a 0 dc 0.1\nxr a b 0 sky130_fd_pr__res_xhigh_po_$width l=$l\nvs b 0 0\n"
    append deck ".control\nop\nlet r = 0.1 / abs(i(vs))\necho \"ohms \$&r\"\necho \"tables deck done\"\n.endc\n.end\n"
    set log [tables::ngspice $dir $deck]
    if {![regexp -line {^ohms (\S+)$} $log -> ohms]} { error "no resistance in $dir" }
    return $ohms
}

proc relative {a b} { return [expr {abs($a - $b) / abs($b)}] }

set res_dir [file join $root build tables res_xhigh_po]

test small-missing {a passive table that does not exist fails and says to run make tables} -body {
    small_cell $cases/none.csv {1.41e-06 27} r_20um\[ohm\]
} -returnCodes error -match glob -result {no table *none.csv (run make tables first)}
test small-no-column {a column the passive table does not hold fails} -body {
    small_cell $res_dir/tt.csv {1.41e-06 27} r_30um\[ohm\]
} -returnCodes error -match glob -result {*tt.csv has no column r_30um\[ohm\]}
test small-no-row {a width the passive table does not hold fails} -body {
    small_cell $res_dir/tt.csv {1.4e-06 27} r_20um\[ohm\]
} -returnCodes error -match glob -result {*tt.csv has no row 1.4e-06 27}

test passive-ss-hh {ss pairs res high: the table's 1p41, L 20 um, 27 C equals the kit's hh section within 0.1% (about 34.03 kOhm)} -body {
    set table [small_cell $res_dir/ss.csv {1.41e-06 27} r_20um\[ohm\]]
    set fresh [section_resistance hh hh 1p41 20 27]
    list [expr {[relative $table $fresh] < 0.001}] [expr {abs($table - 34030) < 100}] $table $fresh
} -match glob -result {1 1 * *}

test passive-ff-ll {ff pairs res low: the table equals the kit's ll section within 0.1%} -body {
    set table [small_cell $res_dir/ff.csv {1.41e-06 27} r_20um\[ohm\]]
    set fresh [section_resistance ll ll 1p41 20 27]
    list [expr {[relative $table $fresh] < 0.001}] $table $fresh
} -match glob -result {1 * *}

test passive-tt {tt keeps typical passives: the table equals the kit's tt section within 0.1% (about 29.59 kOhm)} -body {
    set table [small_cell $res_dir/tt.csv {1.41e-06 27} r_20um\[ohm\]]
    set fresh [section_resistance tt tt 1p41 20 27]
    list [expr {[relative $table $fresh] < 0.001}] [expr {abs($table - 29590) < 100}] $table $fresh
} -match glob -result {1 1 * *}

test passive-pairing-sense {res high at ss lies above tt by more than 10%, res low at ff below it} -body {
    foreach process {tt ss ff} { set r($process) [small_cell $res_dir/$process.csv {1.41e-06 27} r_20um\[ohm\]] }
    list [expr {$r(ss) > 1.1 * $r(tt)}] [expr {$r(ff) < 0.9 * $r(tt)}]
} -result {1 1}

test passive-tc1 {ngspice ignores the body's tc1: R of 0p35, L 20 um, at tt moves under 0.5% from -40 to 85 C, where the card's tc1 and tc2 would move it over 25%} -body {
    foreach t {-40 27 85} { set r($t) [small_cell $res_dir/tt.csv [list 3.5e-07 $t] r_20um\[ohm\]] }
    # card: tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6, tnom 25
    set tc1 [expr {-1.47e-3 - 5e-7 * 2000}]
    set card [expr {(1 + $tc1 * 60 + 2.7e-6 * 3600) / (1 + $tc1 * -65 + 2.7e-6 * 4225)}]
    list [expr {abs($r(85) - $r(-40)) / $r(27) < 0.005}] [expr {abs(1 - $card) > 0.25}]
} -result {1 1}

test passive-sheet-hand {sheet of 1p41 at ss equals the card's rs * w / weff by hand (2300 * 1.41 / 1.354) within 0.5%} -body {
    set sheet [small_cell $res_dir/ss.csv {1.41e-06 27} sheet\[ohm/sq\]]
    set hand [expr {2300.0 * 1.41 / (1.41 - 0.056)}]
    list [expr {[relative $sheet $hand] < 0.005}] $sheet $hand
} -match glob -result {1 * *}

# A noise run of one frequency leaves onoise_spectrum a scalar, which ngspice refuses to index.
test passive-noise {the en_4kTR column equals .noise of an ideal resistor of the table's value within 1%; the kit's own .noise reads under a fifth of it} -body {
    set ohms [small_cell $res_dir/tt.csv {1.41e-06 27} r_20um\[ohm\]]
    set kit [small_cell $res_dir/tt.csv {1.41e-06 27} en_20um\[V/rtHz\]]
    set column [small_cell $res_dir/tt.csv {1.41e-06 27} en_4kTR_20um\[V/rtHz\]]
    set deck "* ideal resistor noise\n.temp 27\nv1 a 0 dc 0 ac 1\nr1 a b $ohms\nrl b 0 1e12\n"
    append deck ".control\nnoise v(b) v1 lin 1 1e6 1e6\nsetplot noise1\nlet density = onoise_spectrum\n"
    append deck "echo \"en \$&density\"\necho \"tables deck done\"\n.endc\n.end\n"
    set log [tables::ngspice [file join $work ideal-noise] $deck]
    if {![regexp -line {^en (\S+)$} $log -> ideal]} { error "no noise density in the log" }
    list [expr {[relative $column $ideal] < 0.01}] [expr {$kit < 0.2 * $column}] $column $ideal $kit
} -match glob -result {1 1 * * *}

set cap_dir [file join $root build tables cap_mim_m3_1]

test passive-cap-hand {MIM at ss (cap high): area is the card's 2.23 fF/um2 and perimeter ca * dw / 2 with dw 0.245 um, within 0.5%} -body {
    set area [small_cell $cap_dir/ss.csv 27 area\[F/m2\]]
    set perimeter [small_cell $cap_dir/ss.csv 27 perimeter\[F/m\]]
    set ca 2.23e-3
    list [expr {[relative $area $ca] < 0.005}] [expr {[relative $perimeter [expr {$ca * 0.245e-6 / 2}]] < 0.005}] $area $perimeter
} -match glob -result {1 1 * *}

test passive-cap-sense {cap high at ss above tt, cap low at ff below it} -body {
    foreach process {tt ss ff} { set c($process) [small_cell $cap_dir/$process.csv 27 area\[F/m2\]] }
    list [expr {$c(ss) > $c(tt)}] [expr {$c(ff) < $c(tt)}]
} -result {1 1}

# ---------------------------------------------------------------- junctions

set junction_dir [file join $root build tables junctions]

test junction-second-sim {cj, mj, pb and the gate-edge terms of nfet L 0.5 um at tt give ngspice's own capbd of a 10 um2 drain at 0.6 V reverse, within 1%} -body {
    set key {nfet_01v8_lvt 0.5e-6}
    foreach p {cjd mjd pbd cjswgd mjswgd pbswgd} { set $p [small_cell $junction_dir/tt.csv $key $p] }
    set hand [expr {$cjd * 10e-12 / (1 + 0.6 / $pbd) ** $mjd + $cjswgd * 10e-6 / (1 + 0.6 / $pbswgd) ** $mjswgd}]
    set deck "* drain junction\n[decks::section tt]\nvd d 0 0.6\n"
    append deck "xm1 d 0 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=1 ad=10 pd=0 as=0 ps=0\n"
    append deck ".control\nop\nlet c = @m.xm1.msky130_fd_pr__nfet_01v8_lvt\[capbd\]\necho \"capbd \$&c\"\n"
    append deck "echo \"tables deck done\"\n.endc\n.end\n"
    set log [tables::ngspice [file join $work junction] $deck]
    if {![regexp -line {^capbd (\S+)$} $log -> capbd]} { error "no capbd in the log" }
    list [expr {[relative $hand $capbd] < 0.01}] $hand $capbd
} -match glob -result {1 * *}

test junction-pfet {the pfet rows hold their own, larger cjd at L 0.5 um than zero, and differ from the nfet's} -body {
    set n [small_cell $junction_dir/tt.csv {nfet_01v8_lvt 0.5e-6} cjd]
    set p [small_cell $junction_dir/tt.csv {pfet_01v8_lvt 0.5e-6} cjd]
    list [expr {$p > 0}] [expr {$p != $n}]
} -result {1 1}

test junction-sense {cjd of the nfet is larger at ss than at ff} -body {
    set ss [small_cell $junction_dir/ss.csv {nfet_01v8_lvt 0.5e-6} cjd]
    set ff [small_cell $junction_dir/ff.csv {nfet_01v8_lvt 0.5e-6} cjd]
    expr {$ss > $ff}
} -result 1

# ---------------------------------------------------------------- raw files and finite figures

# a binary raw file of real sections, each {names points values}
proc write_raw {path sections {cut 0}} {
    set f [open $path wb]
    foreach section $sections {
        lassign $section names points values
        set head "Title: * case\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\n"
        append head "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
        set k 0
        foreach name $names { append head "\t$k\t$name\tvoltage\n"; incr k }
        append head "Binary:\n"
        puts -nonewline $f [encoding convertto iso8859-1 $head]
        puts -nonewline $f [binary format q* $values]
    }
    close $f
    if {$cut} {
        set f [open $path rb]; set bytes [read $f]; close $f
        set f [open $path wb]; puts -nonewline $f [string range $bytes 0 end-$cut]; close $f
    }
}

test raw-sound {a raw file of two sections reads back its names, points and values} -body {
    write_raw $work/sound.raw {{{v-sweep v(d)} 2 {0.0 0.5 0.1 0.5}} {{v-sweep v(d)} 2 {0.0 0.6 0.1 0.6}}}
    set sections [tables::read_raw $work/sound.raw]
    list [llength $sections] [lindex $sections 1 0] [lindex $sections 1 2]
} -result {2 {v-sweep v(d)} {0.0 0.6 0.1 0.6}}
test raw-names-change {a section whose variable list differs from the one before is read by its own names} -body {
    write_raw $work/names.raw {{{v-sweep v(d)} 1 {0.0 0.5}} {{v-sweep v(g)} 1 {0.0 0.7}}}
    lindex [tables::read_raw $work/names.raw] 1 0
} -result {v-sweep v(g)}
test raw-cut {a raw file cut short inside its data is refused} -body {
    write_raw $work/cut.raw {{{v-sweep v(d)} 2 {0.0 0.5 0.1 0.5}}} 8
    tables::read_raw $work/cut.raw
} -returnCodes error -match glob -result {*cut.raw: section at byte 0 is cut short}
test raw-empty {a raw file with no section is refused} -body {
    set f [open $work/empty.raw w]; puts $f "Title: * case"; close $f
    tables::read_raw $work/empty.raw
} -returnCodes error -match glob -result {*empty.raw: no section}
test raw-missing {a missing raw file is refused} -body {
    tables::read_raw $work/nosuch.raw
} -returnCodes error -match glob -result {no raw file *nosuch.raw}
test raw-sweeps {a dc raw file with fewer sweeps than the grid (3 temperatures, 7 VSB, 12 VDS) is refused, naming both counts} -body {
    write_raw $work/short.raw {{{v-sweep v(d) v(sb)} 1 {0.0 0.05 0.0}}}
    tables::device_rows $work/short.raw 1.2 {}
} -returnCodes error -match glob -result "*short.raw: 1 dc sweeps, [llength [tables::dc_points 1.2]] expected"
test finite-nan {a dc block with a NaN figure is refused, naming the line} -body {
    tables::check_finite "0.5e-6,27,0,0.5,0.6,1.8,17.9,66.8,0.55,0.08\n0.5e-6,27,0,0.5,0.62,nan,17.9,66.8,0.55,0.08\n" xn5
} -returnCodes error -result {xn5: ngspice gave no finite figure in '0.5e-6,27,0,0.5,0.62,nan,17.9,66.8,0.55,0.08'}
test finite-inf {an ft of -inf is refused} -body {
    tables::check_finite "-inf,2.8e-09,3.7e-10" xn5
} -returnCodes error -match glob -result {*no finite figure*}
test finite-sound {a block of finite figures passes} -body {
    tables::check_finite "0.5e-6,27,0,0.5,0.6,1.8,17.9,66.8,0.55,0.08\n" xn5
} -result {}

# ---------------------------------------------------------------- refusals of the table writer

test log-garbled {a resistor line with a field missing is refused} -body {
    tables::result_lines "resistor 1p41 20 27\n" run.log resistor 4
} -returnCodes error -match glob -result {*garbled line*}
test log-nan {a resistor line with NaN is refused} -body {
    tables::result_lines "resistor 1p41 20 27 NaN\n" run.log resistor 4
} -returnCodes error -match glob -result {*no number*}
test log-missing {a log with no resistor line is refused} -body {
    tables::result_lines "capacitor 10 10 27 1e-13\n" run.log resistor 4
} -returnCodes error -match glob -result {*no 'resistor' line*}
test section-nokit {an unknown process section is refused} -body {
    decks::section nokit
} -returnCodes error -match glob -result {*unknown process 'nokit'*}
test section-swaps {ss with res high loads the high passive files and no nominal one} -body {
    set text [decks::section ss high high]
    list [regexp {parameters_res_high} $text] [regexp {parameters_cap_high} $text] \
        [regexp {res_high__cap_high\.spice} $text] [regexp {_nom\.spice|res_typical} $text]
} -result {1 1 1 0}
test section-half {res high with cap typical is refused} -body {
    decks::section ss high typical
} -returnCodes error -match glob -result {*both typical or neither*}

# ---------------------------------------------------------------- set and skews

test set-complete {check-tables finds all 60 files and the skews' senses at all three supplies} -body {
    set message [tables::check_set [file join $root build tables]]
    llength [regexp -all -inline -line {VGS sf} $message]
} -result 6

test skews-swapped {a set whose sf and fs files are exchanged as they stand is refused by the reader, naming the file whose title gives the other corner} -body {
    set dir [file join $work swapped]
    file delete -force $dir
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        file mkdir $dir/$device
        foreach vdd {1v08 1v2 1v32} {
            file link -symbolic $dir/$device/sf_$vdd.csv [file join $root build tables $device fs_$vdd.csv]
            file link -symbolic $dir/$device/fs_$vdd.csv [file join $root build tables $device sf_$vdd.csv]
            file link -symbolic $dir/$device/tt_$vdd.csv [file join $root build tables $device tt_$vdd.csv]
        }
    }
    tables::check_senses $dir
} -returnCodes error -match glob -result {*swapped/nfet_01v8_lvt/sf_1v08.csv:2: second line does not name sky130_fd_pr__nfet_01v8_lvt at sf_1v08}

# Line 2 of each swapped copy is made to name its new corner, so only the senses can tell.
test skews-swapped-retitled {a set whose nfet sf and fs files at 1.08 V are swapped under matching titles fails the sense check, naming both files} -body {
    set dir [file join $work retitled]
    file delete -force $dir
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        file mkdir $dir/$device
        foreach vdd {1v08 1v2 1v32} {
            foreach corner [list sf_$vdd fs_$vdd tt_$vdd] {
                file link -symbolic $dir/$device/$corner.csv [file join $root build tables $device $corner.csv]
            }
        }
    }
    foreach {corner other} {sf_1v08 fs_1v08 fs_1v08 sf_1v08} {
        set path $dir/nfet_01v8_lvt/$corner.csv
        file delete $path
        set text [read_text [file join $root build tables nfet_01v8_lvt $other.csv]]
        set f [open $path w]
        puts -nonewline $f [string map [list "nfet_01v8_lvt at $other:" "nfet_01v8_lvt at $corner:"] $text]
        close $f
    }
    tables::check_senses $dir
} -returnCodes error -match glob -result {nfet_01v8_lvt at 1.08 V: VGS sf *sf_1v08.csv*fs_1v08.csv*}

test skews-swapped-retitled-pfet {a set whose pfet sf and fs files at 1.2 V are swapped under matching titles fails the sense check, naming both files} -body {
    set dir [file join $work retitled-pfet]
    file delete -force $dir
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        file mkdir $dir/$device
        foreach vdd {1v08 1v2 1v32} {
            foreach corner [list sf_$vdd fs_$vdd tt_$vdd] {
                file link -symbolic $dir/$device/$corner.csv [file join $root build tables $device $corner.csv]
            }
        }
    }
    foreach {corner other} {sf_1v2 fs_1v2 fs_1v2 sf_1v2} {
        set path $dir/pfet_01v8_lvt/$corner.csv
        file delete $path
        set text [read_text [file join $root build tables pfet_01v8_lvt $other.csv]]
        set f [open $path w]
        puts -nonewline $f [string map [list "pfet_01v8_lvt at $other:" "pfet_01v8_lvt at $corner:"] $text]
        close $f
    }
    tables::check_senses $dir
} -returnCodes error -match glob -result {pfet_01v8_lvt at 1.2 V: VGS sf *sf_1v2.csv*fs_1v2.csv*}

test set-missing {a set with one file missing fails, naming it} -body {
    set dir [file join $work partial]
    file delete -force $dir
    foreach device [decks::device_names] {
        file mkdir $dir/$device
        foreach corner [decks::corners] {
            file link -symbolic $dir/$device/$corner.csv [file join $root build tables $device $corner.csv]
        }
    }
    foreach folder {res_xhigh_po cap_mim_m3_1 junctions} {
        file mkdir $dir/$folder
        foreach process $decks::processes {
            file link -symbolic $dir/$folder/$process.csv [file join $root build tables $folder $process.csv]
        }
    }
    file delete $dir/nfet_01v8_lvt/tt_1v08.csv
    tables::check_set $dir
} -returnCodes error -match glob -result {1 table files missing: */partial/nfet_01v8_lvt/tt_1v08.csv}

# ---------------------------------------------------------------- command line

# {exit-code output} of one run of the sizer
proc sizer_run {args} {
    set rc [catch {exec tclsh tcl/sizer.tcl {*}$args 2>@1} out options]
    set code 0
    if {$rc} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $out]
}

test cli-nokit {an unknown corner (nokit_1v2) exits 2 and lists the known ones} -body {
    lassign [sizer_run tables --corner nokit_1v2 --out $work/cli] code out
    list $code [string match "*unknown corner 'nokit_1v2'*tt_1v08*" $out]
} -result {2 1}
test cli-command {an unknown command exits 2} -body {
    lindex [sizer_run nokit] 0
} -result 2
test cli-pair {an option without its value exits 2} -body {
    lindex [sizer_run tables --corner] 0
} -result 2
test cli-help {--help prints the usage and exits 0} -body {
    lassign [sizer_run --help] code out
    list $code [string match "Usage: tclsh tcl/sizer.tcl tables*" $out]
} -result {0 1}

cleanupTests
