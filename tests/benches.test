# ------------------------------------------------------------------------------
# benches.test    bias cell benches, their decks and error figures
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/benches
source tcl/tables.tcl
set work  [file join $root build test-benches]
file delete -force $work
file mkdir $work

set lines {bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
proc write_text {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# A canned text with the value of one 'name = value' line replaced, or the line dropped when
# VALUE is empty. A name that is not there is an error, so that a case cannot go stale.
proc with_line {text name value} {
    set line [expr {$value eq "" ? "" : "$name = $value\n"}]
    if {![regsub "(?n)^$name *=.*\n" $text $line text]} { error "no line $name to replace" }
    return $text
}

# a design file's text with one corner,figure row's value replaced, or the row dropped
proc with_row {text corner figure value} {
    set row [expr {$value eq "" ? "" : "$corner,$figure,$value\n"}]
    if {![regsub "(?n)^$corner,$figure,.*\n" $text $row text]} { error "no row $corner,$figure" }
    return $text
}

# Runs benches/post.tcl as signoff does, in the project's root with SIGNOFF_DIR and
# SIGNOFF_CORNER set, on LOG as run.log (none when empty) and the design file's text; a
# corner of "" leaves SIGNOFF_CORNER unset. Returns {exit-status output}.
proc post {bench log {corner tt_27} {design ""}} {
    set dir [file join $::work run]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} { write_text [file join $dir run.log] $log }
    if {$design eq ""} { set design [read_text $::cases/design.csv] }
    write_text [file join $dir design.csv] $design

    set env [expr {$corner eq "" ? [list env -u SIGNOFF_CORNER] : [list env SIGNOFF_CORNER=$corner]}]
    lappend env SIGNOFF_DIR=$dir
    set status 0
    if {[catch {exec {*}$env [info nameofexecutable] benches/post.tcl $bench --design [file join $dir design.csv] 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status [string map [list $dir RUN] $out]]
}

# The printed figures as name -> value; a line of another form is an error.
proc figures {result} {
    lassign $result status out
    if {$status != 0} { error "post.tcl exited $status: $out" }
    set found [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]{4})$} $line -> name value]} { error "unparsed line '$line'" }
        dict set found $name $value
    }
    return $found
}

# Differences of the printed figures from the hand figures, beyond the last printed digit,
# and the names printed or expected on one side only; empty when they agree.
proc against {found expected} {
    set problems {}
    dict for {name value} $expected {
        if {![dict exists $found $name]} {
            lappend problems "$name not printed"
        } elseif {abs([dict get $found $name] - $value) > 0.6e-4} {
            lappend problems "$name [dict get $found $name], by hand $value"
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $expected $name]} { lappend problems "$name printed, not expected" }
    }
    return $problems
}

set bias_log     [read_text $cases/bias.out]
set branches_log [read_text $cases/branches.out]
set powerup_log  [read_text $cases/powerup.out]
set design_text  [read_text $cases/design.csv]

# ---------------------------------------------------------------- bias

# Hand figures at tt_27: isum 20.5 uA against 20 uA, and each line against its design volts.
test bias-sound {every figure of the bias run against its hand figure} -body {
    against [figures [post bias $bias_log]] {
        isum_err_pct      2.5
        err_bias_tail_mv  1.2
        err_bias_fold_mv -1.5
        err_bias_pcas_mv  3.0
        err_bias_ncas_mv -4.8
        err_bp_tail_mv    0.0
        err_bp_fold_mv    0.1
        err_bp_cas_mv     2.6
        err_bn_tail_mv   -0.1
        err_bn_fold_mv    2.0
        err_bn_cas_mv     3.1
        cas_err_mv       -4.8
    }
} -result {}

# At ss_85 the design has 18 uA and lines 20 to 30 mV away: 100 (20.5 - 18) / 18 = 13.8889 %.
test bias-corner {the figures are taken against the row of the run's own corner} -body {
    set found [figures [post bias $bias_log ss_85]]
    list [dict get $found isum_err_pct] [dict get $found err_bias_tail_mv] [dict get $found cas_err_mv]
} -result {13.8889 -18.8000 -24.8000}

# cascode errors of +2 and -4 mV, then -4 and +2 mV; the other cascode lines on their design
test bias-cas-negative-order {the cascode error of greatest magnitude is kept, negative, in both orders} -body {
    set log [with_line [with_line $bias_log v_bp_cas 0.45] v_bn_cas 0.85]
    list [dict get [figures [post bias [with_line [with_line $log v_bias_pcas 0.502] v_bias_ncas 0.796]]] cas_err_mv] \
         [dict get [figures [post bias [with_line [with_line $log v_bias_pcas 0.496] v_bias_ncas 0.802]]] cas_err_mv]
} -result {-4.0000 -4.0000}

test bias-cas-positive-order {the cascode error of greatest magnitude is kept, positive, in both orders} -body {
    set log [with_line [with_line $bias_log v_bias_pcas 0.5] v_bias_ncas 0.8]
    list [dict get [figures [post bias [with_line [with_line $log v_bp_cas 0.455] v_bn_cas 0.847]]] cas_err_mv] \
         [dict get [figures [post bias [with_line [with_line $log v_bp_cas 0.447] v_bn_cas 0.855]]] cas_err_mv]
} -result {5.0000 5.0000}

test bias-cas-tie {of two cascode errors of equal magnitude the first line's is kept} -body {
    set log [with_line [with_line $bias_log v_bias_ncas 0.8] v_bp_cas 0.45]
    list [dict get [figures [post bias [with_line [with_line $log v_bias_pcas 0.503] v_bn_cas 0.847]]] cas_err_mv] \
         [dict get [figures [post bias [with_line [with_line $log v_bias_pcas 0.497] v_bn_cas 0.853]]] cas_err_mv]
} -result {3.0000 -3.0000}

test bias-cas-lines-only {a current line's greater error does not count as the cascode error} -body {
    set found [figures [post bias [with_line $bias_log v_bn_fold 0.36]]]
    list [dict get $found err_bn_fold_mv] [dict get $found cas_err_mv]
} -result {10.0000 -4.8000}

# ---------------------------------------------------------------- branches

# Hand figures at tt_27: MT1 10.1 against 10 uA, MF2 24.5 against 25, booster P's MC1 2.06
# against 2 and booster N's MM2 2.88 against 3; every other device on its group's current.
test branches-sound {every figure of the branches run against its hand figure} -body {
    set expected [dict create]
    foreach device {main_mt1 main_mt2 main_mf1 main_mf2 main_mpc1 main_mpc2 main_mnc1 main_mnc2 main_mm1 main_mm2
                    bp_mt1 bp_mt2 bp_mf1 bp_mf2 bp_mc1 bp_mc2 bp_mm1 bp_mm2
                    bn_mt1 bn_mt2 bn_mf1 bn_mf2 bn_mc1 bn_mc2 bn_mm1 bn_mm2} {
        dict set expected err_${device}_pct 0
    }
    dict set expected err_main_mt1_pct  1
    dict set expected err_main_mf2_pct -2
    dict set expected err_bp_mc1_pct    3
    dict set expected err_bn_mm2_pct   -4
    dict set expected worst_pct         4
    against [figures [post branches $branches_log]] $expected
} -result {}

# At ss_85 the main tail current is 9 uA: 100 (10.1 - 9) / 9 = 12.2222 %.
test branches-corner {each device is held against its group's current at the run's own corner} -body {
    set found [figures [post branches $branches_log ss_85]]
    list [dict get $found err_main_mt1_pct] [dict get $found err_bn_mm2_pct]
} -result {12.2222 6.6667}

test branches-worst-order {the worst error's magnitude is picked in both orders of two unequal errors} -body {
    list [dict get [figures [post branches [with_line [with_line $branches_log i_main_mt1_ua 10.5] i_bn_mm2_ua 2.79]]] worst_pct] \
         [dict get [figures [post branches [with_line [with_line $branches_log i_main_mt1_ua 9.3] i_bn_mm2_ua 3.15]]] worst_pct]
} -result {7.0000 7.0000}

test branches-worst-positive {a positive worst error is picked over a smaller negative one} -body {
    dict get [figures [post branches [with_line [with_line $branches_log i_main_mf2_ua 25] i_bn_mm2_ua 2.97]]] worst_pct
} -result {3.0000}

# ---------------------------------------------------------------- powerup

# Hand figures at tt_27, I = 20 uA: the slow ramp's minimum lies farther (19.8 against 20.1,
# 0.2 / 20 = 1 %), the fast ramp's maximum (19.95 against 20.3, 0.3 / 20 = 1.5 %).
test powerup-sound {both figures of the powerup run against their hand figures, the minimum and the maximum each the farther} -body {
    against [figures [post powerup $powerup_log]] {slow_err_pct 1.0 fast_err_pct 1.5}
} -result {}

# I = 18 uA at ss_85: 2.1 / 18 and 2.3 / 18.
test powerup-corner {the window is held against the summed current of the run's own corner} -body {
    set found [figures [post powerup $powerup_log ss_85]]
    list [dict get $found slow_err_pct] [dict get $found fast_err_pct]
} -result {11.6667 12.7778}

# ---------------------------------------------------------------- refusals

foreach {case bench log corner design message} [list \
    no-log         bias     ""                                                tt_27 $design_text {post.tcl: no run log RUN/run.log} \
    line-missing   bias     [with_line $bias_log v_bn_fold ""]                tt_27 $design_text {post.tcl: RUN/run.log: no line v_bn_fold} \
    line-garbled   bias     [with_line $bias_log v_bp_cas "4.526e-01 V"]      tt_27 $design_text {post.tcl: RUN/run.log:20: v_bp_cas '4.526e-01 V' is no number} \
    line-nan       branches [with_line $branches_log i_bn_mc2_ua nan]         tt_27 $design_text {post.tcl: RUN/run.log:36: i_bn_mc2_ua 'nan' is no number} \
    line-twice     powerup  "${powerup_log}fast_max_ua = 2.03e+01\n"     tt_27 $design_text {post.tcl: RUN/run.log:22: fast_max_ua printed twice (also line 20)} \
    powerup-short  powerup  [with_line $powerup_log fast_max_ua ""]           tt_27 $design_text {post.tcl: RUN/run.log: no line fast_max_ua} \
    no-corner      bias     $bias_log                                         ff_85 $design_text {post.tcl: RUN/design.csv: no corner ff_85} \
    no-figure      bias     $bias_log                                         tt_27 [with_row $design_text tt_27 line_bn_cas_v ""] \
        {post.tcl: RUN/design.csv: corner tt_27 has no line_bn_cas_v} \
    row-doubled    powerup  $powerup_log                                      tt_27 "$design_text\ntt_27,isum_ua,20\n" \
        {post.tcl: RUN/design.csv:48: tt_27 isum_ua doubled (also line 3)} \
    row-no-number  branches $branches_log                                     tt_27 [with_row $design_text ss_85 bp_tail_ua 3.6u] \
        {post.tcl: RUN/design.csv:41: ss_85 bp_tail_ua '3.6u' is no number} \
    row-garbled    bias     $bias_log                                         tt_27 "$design_text\ntt_85,isum_ua\n" \
        {post.tcl: RUN/design.csv:48: garbled row 'tt_85,isum_ua'} \
    no-header      bias     $bias_log                                         tt_27 [regsub {corner,figure,value\n} $design_text {}] \
        {post.tcl: RUN/design.csv:2: the header is not corner,figure,value} \
    zero-current   branches $branches_log                                     tt_27 [with_row $design_text tt_27 bn_fold_ua 0] \
        {post.tcl: design figure bn_fold_ua is 0, no positive current} \
    no-corner-set  powerup  $powerup_log                                      ""    $design_text {post.tcl: SIGNOFF_CORNER is not set} \
] {
    test refused-$case "post.tcl refuses the case $case with exit status 1" -body {
        post $bench $log $corner $design
    } -result [list 1 $message]
}

test refused-bench {an unknown bench is refused with exit status 1} -body {
    lassign [post loop $bias_log] status out
    list $status [lindex [split $out \n] 0]
} -result {1 {post.tcl: unknown bench 'loop'}}

# ---------------------------------------------------------------- decks

# The make environment of a run under make test is dropped, so that the inner make starts afresh.
proc run_make {args} {
    exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory {*}$args 2>@1
}

set decks {build/benches/bias.spice build/benches/branches.spice build/benches/powerup.spice build/benches/settle.spice}
if {[catch {run_make {*}$decks} make_error]} { set make_error "make failed: $make_error" } else { set make_error "" }

# statements of a deck, continuation lines joined
proc statements {path} {
    set list {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+"} {
            lset list end "[lindex $list end] [string trim [string range $line 1 end]]"
        } else {
            lappend list $line
        }
    }
    return $list
}

# a deck's instance line of NAME as a list, or an error
proc instance {path name} {
    set found [lsearch -all -inline -regexp [statements $path] "^$name\\s"]
    if {[llength $found] != 1} { error "$path: [llength $found] instance lines $name" }
    return [lindex $found 0]
}

test decks-top-level {each bench deck is a top level with a title line that defines the cells it places} -body {
    if {$make_error ne ""} { error $make_error }
    set problems {}
    foreach {deck cells} {bias {readout_bias} branches {readout_bias readout_ota readout_pair readout_boost_p readout_boost_n}
                          powerup {readout_bias} settle {readout_bias readout_ota readout_pair readout_boost_p readout_boost_n}} {
        set path build/benches/$deck.spice
        set text [read_text $path]
        if {![string match "** sch_path: */benches/$deck.sch\n*" $text]} { lappend problems "$deck: no title line" }
        if {[regexp -line "^\\.subckt $deck\\M" $text]} { lappend problems "$deck: written as a subcircuit" }
        if {[string first "IS MISSING" $text] >= 0} { lappend problems "$deck: a missing symbol" }
        foreach cell $cells {
            if {![regexp -line "^\\.subckt $cell\\s" $text]} { lappend problems "$deck: no subcircuit $cell" }
        }
        if {![regexp -line {^\.control$} $text] || ![regexp -line {^\.end$} $text]} { lappend problems "$deck: no control block or no .end" }
    }
    return $problems
} -result {}

test decks-instances {the benches place readout_bias and readout_ota by name, nets in the symbols' port order} -body {
    if {$make_error ne ""} { error $make_error }
    list [instance build/benches/bias.spice xbias] \
         [instance build/benches/branches.spice xbias] \
         [instance build/benches/branches.spice xota] \
         [instance build/benches/powerup.spice xslow] \
         [instance build/benches/powerup.spice xfast] \
         [instance build/benches/settle.spice xbias] \
         [instance build/benches/settle.spice xota]
} -result [list \
    [concat xbias vdd 0 $lines readout_bias] \
    [concat xbias vdd 0 $lines readout_bias] \
    [concat xota inp out out $lines vdd 0 readout_ota] \
    [concat xslow vdd_slow 0 [lmap line $lines { string cat slow_ $line }] readout_bias] \
    [concat xfast vdd_fast 0 [lmap line $lines { string cat fast_ $line }] readout_bias] \
    [concat xbias vdd 0 $lines readout_bias] \
    [concat xota inp out out $lines vdd 0 readout_ota]]

test decks-settle-sources {the settle bench ramps vdd from 0 V in 100 ns and feeds inp 0.78 V through 1 kOhm, with 1 pF on out} -body {
    if {$make_error ne ""} { error $make_error }
    set path build/benches/settle.spice
    list [instance $path Vdd] [instance $path Vref] [instance $path Rref] [instance $path Cload]
} -result {{Vdd vdd 0 pwl(0 0 100n {vdd})} {Vref ref 0 0.78} {Rref inp ref 1k m=1} {Cload out 0 1p m=1}}

# The settle deck on stand-in cells: d6 climbs 0.9 V before the window and then carries a 2 mV
# sine from 100 us, out a 0.25 mV one throughout; STEP adds a 10 mV rise on d6 of 0.5 us that
# ends at STEP us. Returns the printed figures.
proc settle_toy {name {step ""}} {
    set deck [read_text build/benches/settle.spice]
    regsub -all {\n\.subckt .*?\n\.ends\M} $deck {} deck
    set ramp [expr {$step eq "" ? "pwl(0 0 50u 0.5 99u 0.9)" : "pwl(0 0 50u 0.5 99u 0.9 [expr {$step - 0.5}]u 0.9 ${step}u 0.91)"}]
    set toys ".param vdd=1.2
.subckt readout_bias vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas
V1 d6 m $ramp
V2 m vss sin(0 2m 1meg 100u)
.ends
.subckt readout_ota inp inn out bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas vdd vss
Vo out vss sin(0.78 0.25m 300k 0)
.ends
"
    if {![regsub {\n\.end\s*$} $deck "\n$toys.end\n" deck]} { error "settle.spice has no .end" }
    set dir [file join $::work settle-$name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir settle.spice] $deck
    tables::write_spiceinit $dir
    exec env SPICE_USERINIT_DIR=$dir sh -c "cd '$dir' && exec ngspice -b settle.spice > run.log 2>&1"
    set found [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text [file join $dir run.log]]] {
        dict set found $key $value
    }
    return $found
}

test settle-window {the peak-to-peaks are read from 100 to 120 us alone: 4 mV on d6, 0.5 mV on out} -body {
    if {$make_error ne ""} { error $make_error }
    set found [settle_toy window]
    format "%.3f %.3f %.3f" [dict get $found d6_pp_mv] [dict get $found out_pp_mv] [dict get $found d6_v]
} -result {4.000 0.500 0.900}

test settle-edge {a rise on d6 that ends at 99.9 us is left out, and one that ends at 100.5 us is counted} -body {
    if {$make_error ne ""} { error $make_error }
    list [format %.2f [dict get [settle_toy before 99.9] d6_pp_mv]] [format %.2f [dict get [settle_toy after 100.5] d6_pp_mv]]
} -result {4.00 12.00}

test decks-summed-current {the bias cell in the decks has the diode MNS whose current the bias and powerup benches read} -body {
    if {$make_error ne ""} { error $make_error }
    set found {}
    foreach deck {bias powerup} {
        set text [read_text build/benches/$deck.spice]
        lappend found [regexp -line {^XMNS (\S+) \1 \S+ \S+ sky130_fd_pr__nfet_01v8_lvt } $text]
        lappend found [regexp {@m\.x(bias|slow)\.xmns\.msky130_fd_pr__nfet_01v8_lvt\[id\]} $text]
    }
    return $found
} -result {1 1 1 1}

# make -n -W FILE names what a change of FILE would rebuild, without touching it: 1 when
# making TARGET would write the netlist NAME.
proc rebuilt {changed target {name ""}} {
    if {$name eq ""} { set name [file tail $target] }
    set out [run_make -n -W $changed $target]
    return [expr {[string first "-N $name " $out] >= 0}]
}

test decks-rebuilt {a bench deck and a cell netlist are written again after a change in any schematic or symbol below them, and only then} -body {
    if {$make_error ne ""} { error $make_error }
    run_make build/netlist/readout_ota.spice build/netlist/readout_bias.spice
    list [rebuilt design/readout/readout_boost_n.sym build/benches/branches.spice] \
         [rebuilt design/readout/readout_pair.sch    build/benches/branches.spice] \
         [rebuilt design/readout/readout_bias.sch    build/benches/powerup.spice] \
         [rebuilt design/readout/readout_bias.sym    build/benches/bias.spice] \
         [rebuilt benches/branches.sch               build/benches/branches.spice] \
         [rebuilt design/readout/readout_boost_n.sym build/benches/bias.spice] \
         [rebuilt design/readout/readout_pair.sch    build/netlist/readout_ota.spice] \
         [rebuilt design/readout/readout_ota.sym     build/netlist/readout_ota.spice] \
         [rebuilt design/readout/readout_pair.sym    build/netlist/readout_bias.spice]
} -result {1 1 1 1 1 0 1 1 0}

test decks-in-netlist {make netlist and make benches write the bench decks} -body {
    if {$make_error ne ""} { error $make_error }
    list [rebuilt benches/powerup.sch netlist powerup.spice] [rebuilt benches/bias.sch benches bias.spice] \
         [rebuilt design/readout/readout_bias.sym netlist readout_bias.spice]
} -result {1 1 1}

cleanupTests
