# ------------------------------------------------------------------------------
# fresh.test    sizer's device points against fresh ngspice runs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/tables.tcl
source tcl/fresh.tcl
equations::tables build/tables
set cases tests/cases/fresh
set work  [file join $root build test-fresh]
file delete -force $work
file mkdir $work
source design/readout/paper.tcl

set tt27 [equations::corner tt_27 tt 27 1.2]

# ---------------------------------------------------------------- helpers

# fresh figures of every made-up row: 10 uA, 200 uS, 2 uS
set made_up {current 10e-6 gm 200e-6 gds 2e-6}

# a row of fresh::compare whose errors are ERRORS {current gm gds}, as fractions
proc made_row {group side errors} {
    set name [string map {. _} $group]$side
    set point [dict create]
    foreach {figure fresh} $::made_up error $errors {
        dict set point $figure [expr {$fresh * (1 + $error)}]
    }
    set entry [dict create name $name group $group side $side point $point]
    lindex [fresh::compare [list $entry] [dict create $name $::made_up]] 0
}

# the two sides of a group with the same errors
proc both_sides {group errors} {
    list [made_row $group 1 $errors] [made_row $group 2 $errors]
}

# a point of the sized design's form, its figures taken from one table row at 27 C
proc table_point {device l vsb vds vgs corner} {
    set table [lookup::open build/tables $device $corner]
    set current [expr {[lookup::value $table id/w $l 10 27 $vsb $vds $vgs] * 10e-6}]
    set gm [expr {[lookup::value $table gm/id $l 10 27 $vsb $vds $vgs] * $current}]
    set gds [expr {$gm / [lookup::value $table gm/gds $l 10 27 $vsb $vds $vgs]}]
    dict create device $device l $l w 10 nf 1 current $current vgs $vgs vds $vds vsb $vsb gm $gm gds $gds
}

# every figure of a set of results, one line a device
proc print_rows {results} {
    dict for {corner rows} $results {
        foreach row $rows {
            set text [format "%-7s %-12s %-16s" $corner [dict get $row group] [dict get $row name]]
            foreach figure {current gm gds} {
                append text [format "  %s sizer %.6g fresh %.6g %s" $figure [dict get $row sizer $figure] \
                                 [dict get $row fresh $figure] [fresh::percent [dict get $row error $figure]]]
            }
            puts $text
        }
    }
}

# ---------------------------------------------------------------- bounds

foreach {figure bound column} {current 2 0 gm 3 1 gds 10 2} {
    test bound-$figure "a $figure error of [expr {$bound + 0.01}] % fails and [expr {$bound - 0.01}] % holds, either sign" -body {
        set rows {}
        foreach {group percent} [list main.pair [expr {$bound + 0.01}] main.tail [expr {-$bound - 0.01}] \
                                     main.fold [expr {$bound - 0.01}] main.pcas [expr {-$bound + 0.01}]] {
            lappend rows {*}[both_sides $group [lreplace {0 0 0} $column $column [expr {$percent / 100.0}]]]
        }
        set misses [fresh::misses [dict create tt_27 $rows]]
        dict map {miss past} $misses { fresh::reason $past }
    } -result [list main.pair-tt_27 "[fresh::label $figure] +[format %.2f [expr {$bound + 0.01}]] % from the fresh run (bound $bound %)" \
                   main.tail-tt_27 "[fresh::label $figure] -[format %.2f [expr {$bound + 0.01}]] % from the fresh run (bound $bound %)"]
}

test bound-all-figures {a group past all three bounds is one miss that names its three figures} -body {
    dict map {miss past} [fresh::misses [dict create ff_85 [both_sides main.pcas {0.021 -0.031 0.123}]]] { fresh::reason $past }
} -result {main.pcas-ff_85 {drain current +2.10 % from the fresh run (bound 2 %), gm -3.10 % from the fresh run (bound 3 %), gds +12.30 % from the fresh run (bound 10 %)}}

# ---------------------------------------------------------------- worst figures

test side-worse-second {the worse side of a group is picked when it is the second} -body {
    set sides [fresh::sides [dict create tt_27 [list [made_row main.pair 1 {0.015 0 0}] [made_row main.pair 2 {-0.018 0 0}]]]]
    lassign [dict get $sides tt_27 main.pair current] error side
    list [format %.4f $error] $side
} -result {-0.0180 2}

test side-worse-first {the worse side of a group is picked when it is the first} -body {
    set sides [fresh::sides [dict create tt_27 [list [made_row main.pair 1 {-0.018 0 0}] [made_row main.pair 2 {0.015 0 0}]]]]
    lassign [dict get $sides tt_27 main.pair current] error side
    list [format %.4f $error] $side
} -result {-0.0180 1}

test side-miss-second {a group whose second side alone is past a bound misses, and one whose first side alone is, too} -body {
    dict keys [fresh::misses [dict create tt_27 [list [made_row main.pair 1 {0 0 0.05}] [made_row main.pair 2 {0 0 0.11}] \
                                                      [made_row main.tail 1 {0 0 -0.11}] [made_row main.tail 2 {0 0 0.05}]]]]
} -result {main.pair-tt_27 main.tail-tt_27}

test group-worst-order {the worst group of a figure is picked in both orders of the groups} -body {
    set one [fresh::worst [dict create tt_27 [concat [both_sides main.pair {0 0.010 0}] [both_sides main.fold {0 -0.015 0}]]]]
    set two [fresh::worst [dict create tt_27 [concat [both_sides main.pair {0 -0.015 0}] [both_sides main.fold {0 0.010 0}]]]]
    list [lrange [dict get $one gm] 1 end] [lrange [dict get $two gm] 1 end]
} -result {{main.fold 1 tt_27} {main.pair 1 tt_27}}

test corner-worst-order {a group's worst corner is picked in both orders of the corners} -body {
    set one [fresh::by_group [dict create tt_27 [both_sides main.ncas {0 0 0.012}] ss_85 [both_sides main.ncas {0 0 -0.017}]]]
    set two [fresh::by_group [dict create tt_27 [both_sides main.ncas {0 0 -0.017}] ss_85 [both_sides main.ncas {0 0 0.012}]]]
    list [lindex [dict get $one main.ncas gds] 2] [lindex [dict get $two main.ncas gds] 2] \
         [lindex [dict get [fresh::worst [dict create tt_27 [both_sides main.ncas {0 0 0.012}] ss_85 [both_sides main.ncas {0 0 -0.017}]]] gds] 3]
} -result {ss_85 tt_27 ss_85}

test compare-zero {a fresh figure of zero is refused} -body {
    set entry [dict create name main_pair1 group main.pair side 1 point $made_up]
    fresh::compare [list $entry] [dict create main_pair1 [dict replace $made_up gds 0]]
} -returnCodes error -result {main_pair1: the fresh gds is zero}

# ---------------------------------------------------------------- log reader

set two_points [list [dict create name main_pair1] [dict create name main_pair2]]

test log-sound {a sound log gives the three figures of each point} -body {
    dict get [fresh::read_log $cases/sound.out $two_points] main_pair2
} -result {current 1.9748654513e-05 gm 4.4006492204e-04 gds 4.8983343910e-06}

foreach {case message} {
    none.out         {no ngspice log tests/cases/fresh/none.out}
    no_number.out    {tests/cases/fresh/no_number.out:15: main_pair2_gm 'nan' is no number}
    missing_line.out {tests/cases/fresh/missing_line.out: no line main_pair2_gds}
    no_end.out       {tests/cases/fresh/no_end.out: no line 'tables deck done', the deck did not run to its end}
    twice.out        {tests/cases/fresh/twice.out:14: main_pair1_id printed twice (also line 11)}
    error_line.out   {tests/cases/fresh/error_line.out:17: Error: no such vector main_pair3_id}
} {
    test log-[file rootname $case] "the log $case is refused" -body {
        fresh::read_log $cases/$case $two_points
    } -returnCodes error -result $message
}

# ---------------------------------------------------------------- pending rows

set known_groups  {main.pair main.tail main.fold main.pcas main.ncas main.mirror}
set known_corners {tt_27 ff_85}
set pcas_miss     [dict create main.pcas-ff_85 {gds 0.123}]

test pending-unlisted {a miss that no row lists fails, and its row is given} -body {
    fresh::judge $pcas_miss [fresh::read_pending $cases/pending_empty $known_groups $known_corners] pending
} -result {1 {{miss main.pcas-ff_85: gds +12.30 % from the fresh run (bound 10 %), not listed in pending (row: misses:sizer:main.pcas-ff_85  gds +12.30 % from the fresh run (bound 10 %))}}}

test pending-listed {a listed miss holds} -body {
    fresh::judge $pcas_miss [fresh::read_pending $cases/pending_listed $known_groups $known_corners] pending
} -result {0 {{listed miss main.pcas-ff_85: gds +12.30 % from the fresh run (bound 10 %) (pending:3)}}}

test pending-stale {a listed row whose group holds every bound at its corner fails} -body {
    lassign [fresh::judge $pcas_miss [fresh::read_pending $cases/pending_stale $known_groups $known_corners] pending] failed lines
    list $failed [lindex $lines end]
} -result {1 {pending:4: misses:sizer:main.fold-tt_27: every figure holds its bound, remove the row}}

test pending-garbled {each garbled row fails: no GROUP-CORNER form, an unknown group or corner, no figure, a row twice} -body {
    lassign [fresh::judge $pcas_miss [fresh::read_pending $cases/pending_garbled $known_groups $known_corners] pending] failed lines
    list $failed {*}[lrange $lines 1 end]
} -result {5 {pending:4: misses:sizer:main.pcas: garbled row, no GROUP-CORNER form (misses:sizer:GROUP-CORNER)} {pending:5: misses:sizer:main.gate-ff_85: garbled row, unknown group main.gate (known: main.pair, main.tail, main.fold, main.pcas, main.ncas, main.mirror)} {pending:6: misses:sizer:main.pcas-tt_99: garbled row, unknown corner tt_99 (known: tt_27, ff_85)} {pending:7: misses:sizer:main.fold-ff_85: garbled row, reason gives no figure} {pending:8: misses:sizer:main.pcas-ff_85: garbled row, listed twice (also line 3)}}

test pending-missing {a pending file that does not exist is refused} -body {
    fresh::read_pending $cases/none $known_groups $known_corners
} -returnCodes error -result {no pending file tests/cases/fresh/none}

test size-pending-missing {the size command stops on a missing pending file before it sizes} -body {
    list [catch {exec tclsh tcl/sizer.tcl size --pending $cases/none --out [file join $work none] 2>@1} message] \
         [lindex [split $message \n] 0]
} -result {1 {sizer.tcl: no pending file tests/cases/fresh/none}}

# ---------------------------------------------------------------- deck

test deck-senses {an nfet of 8 fingers is drawn with W of all fingers and its source at 0 V, a pfet's sources sit at vdd} -body {
    set nfet [dict create device nfet_01v8_lvt l 1 w 10 nf 8 current 20e-6 vgs 0.51 vds 0.72 vsb 0.27 gm 4e-4 gds 5e-6]
    set pfet [dict create device pfet_01v8_lvt l 0.5 w 10 nf 2 current 6e-6 vgs 0.44 vds 0.43 vsb 0.1 gm 9e-5 gds 5e-6]
    set deck [fresh::deck $tt27 [list [dict create name main_pair1 group main.pair side 1 point $nfet] \
                                     [dict create name boost_n_pair1 group boost_n.pair side 1 point $pfet]]]
    lsearch -all -inline -regexp [split $deck \n] {^(x|v)(main|boost)}
} -result {{xmain_pair1 main_pair1_d main_pair1_g main_pair1_s main_pair1_b sky130_fd_pr__nfet_01v8_lvt l=1 w=80 nf=8} {vmain_pair1_d main_pair1_d 0 dc 0.72} {vmain_pair1_g main_pair1_g 0 dc 0.51} {vmain_pair1_s main_pair1_s 0 dc 0} {vmain_pair1_b main_pair1_b 0 dc -0.27} {xboost_n_pair1 boost_n_pair1_d boost_n_pair1_g boost_n_pair1_s boost_n_pair1_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2} {vboost_n_pair1_d boost_n_pair1_d 0 dc 0.77} {vboost_n_pair1_g boost_n_pair1_g 0 dc 0.76} {vboost_n_pair1_s boost_n_pair1_s 0 dc 1.2} {vboost_n_pair1_b boost_n_pair1_b 0 dc 1.3}}

test deck-points {the points of the seed are the twelve of the main stage and the ten of each booster, two sides a group} -body {
    set entries [fresh::points $paper $tt27]
    list [llength $entries] [lsort -unique [lmap entry $entries { dict get $entry group }]]
} -result {32 {boost_n.fold boost_n.mirror boost_n.pair boost_n.pcas boost_n.tail boost_p.fold boost_p.mirror boost_p.pair boost_p.pcas boost_p.tail main.fold main.mirror main.ncas main.pair main.pcas main.tail}}

# ---------------------------------------------------------------- second simulation

# One nfet and one pfet point on the table grid at tt_1v2, 27 C: the fresh run of the deck must
# give the table's own figures.
test senses-table {an nfet and a pfet point on the table grid give the table's drain current, gm and gds within 0.01 %} -body {
    set grid_corner [equations::corner tt_27 tt 27 1.2]
    set entries [list \
        [dict create name nfet1 group sense.nfet side 1 point [table_point nfet_01v8_lvt 0.5 0.2 0.5 0.6 tt_1v2]] \
        [dict create name pfet1 group sense.pfet side 1 point [table_point pfet_01v8_lvt 0.5 0.2 0.5 0.52 tt_1v2]]]
    set dir [file join $work senses]
    tables::ngspice $dir [fresh::deck $grid_corner $entries]
    set rows [fresh::compare $entries [fresh::read_log [file join $dir ngspice.log] $entries]]
    print_rows [dict create tt_27 $rows]
    set far {}
    foreach row $rows {
        foreach figure {current gm gds} {
            if {abs([dict get $row error $figure]) > 1e-4} {
                lappend far [dict get $row name] $figure [fresh::percent [dict get $row error $figure]]
            }
        }
    }
    set far
} -result {}

# ---------------------------------------------------------------- seed at one corner

test seed-tt27 {the seed's 32 devices at tt_27 run, every figure is printed, and every group holds the three bounds} -body {
    set seed_results [fresh::run $paper [list $tt27] [file join $work seed]]
    print_rows $seed_results
    set worst [fresh::worst $seed_results]
    dict for {figure entry} $worst {
        puts [format "worst %s %s (%s side %s, %s)" [fresh::label $figure] [fresh::percent [lindex $entry 0]] {*}[lrange $entry 1 end]]
    }
    list [llength [dict get $seed_results tt_27]] [llength [fresh::group_names $seed_results]] [fresh::misses $seed_results] \
         [file exists [file join $work seed fresh tt_27 deck.sp]]
} -result {32 16 {} 1}

# ---------------------------------------------------------------- report

source tcl/sizer.tcl
set one_spec   [readout::spec tests/cases/sizer/one_corner.toml]
set report_opt [dict create spec tests/cases/sizer/one_corner.toml design design/readout/paper.tcl]
set one_cap    [readout::capacitor 0.3e-12 0.3 [dict get $one_spec corners]]
set report_result [dict create \
    design   [dict replace $paper integrator [dict create charge 0.3e-12 cap [list model cap_mim_m3_1 w [dict get $one_cap w] l [dict get $one_cap l]]]] \
    figures  [dict create tt_27 [equations::amplifier $paper $tt27]] \
    rounds 1 count 1 log {{headroom: the seed fits at 1 corners}} capacitor $one_cap]

# section 7 of a report
proc section_7 {text} {
    set from [string first "\n## 7. " $text]
    if {$from < 0} { error "the report has no section 7" }
    string range $text $from end
}

test report-fresh {section 7 of the seed's report at tt_27 holds the worst error of each figure, a row of each of the 16 groups, and no miss} -body {
    set section [section_7 [size_report $paper $one_spec $report_result $report_opt [fresh::run $paper [list $tt27] [file join $work report]]]]
    list [regexp -all -line {^\| (drain current|gm|gds) \| [+-][0-9]+\.[0-9]{2} % \| [a-z_]+\.[a-z]+ \| [12] \| tt_27 \| (2|3|10) % \| yes \|$} $section] \
         [regexp -all -line {^\| (main|boost_p|boost_n)\.[a-z]+( \| [+-][0-9]+\.[0-9]{2} % \| tt_27){3} \|$} $section] \
         [regexp -all -line {^Every group holds the three bounds at every corner\.$} $section]
} -result {3 16 1}

test report-fresh-miss {a group past a bound reads no in the worst table and is listed with its figures} -body {
    set section [section_7 [size_report $paper $one_spec $report_result $report_opt [dict create tt_27 [both_sides main.pcas {0.005 0 0.123}]]]]
    list [lsearch -all -inline -glob [split $section \n] {| gds *}] [lsearch -all -inline -glob [split $section \n] {| main.pcas-*}]
} -result {{{| gds | +12.30 % | main.pcas | 1 | tt_27 | 10 % | no |}} {{| main.pcas-tt_27 | gds +12.30 % from the fresh run (bound 10 %) |}}}

test report-no-fresh {a report made without fresh runs says in section 7 that nothing was checked} -body {
    lindex [split [section_7 [size_report $paper $one_spec $report_result $report_opt]] \n] 3
} -result {No fresh run was made for this report, so the sizer's device figures are not checked here.}

cleanupTests
