# ------------------------------------------------------------------------------
# equations.test    equation layer against independent ngspice runs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/equations.tcl
equations::tables build/tables
set cases tests/cases/equations
set work  [file join $root build test-equations]
file delete -force $work
file mkdir $work
source $cases/check_design.tcl

set tt27 [equations::corner tt_27 tt 27 1.2]

# ---------------------------------------------------------------- helpers

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}
proc db_apart {a b} {
    expr {abs(20 * log10(abs($a) / abs($b)))}
}
proc read_text {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
proc write_text {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# the kit section of a process at a temperature, with mismatch for a seed
proc corner_text {process temp {seed ""}} {
    set res [decks::pairing $process]
    set text [decks::section $process $res $res]
    if {$seed ne ""} {
        set count [regsub -all {(?n)^\.param MC_MM_SWITCH=0$} $text {.param MC_MM_SWITCH=1} text]
        if {$count != 1} { error "section $process: $count mismatch switches found, 1 expected" }
        append text "\n.option seed=$seed"
    }
    return "$text\n.temp $temp\n"
}

proc param_lines {values} {
    set text ""
    dict for {name value} $values { append text [format ".param %-10s = %s\n" $name $value] }
    return $text
}

# design.sp of the OTA core: sizes, the equation layer's gate voltages and the boosters, either
# ideal ones of a gain (boost_ideal.sp) or, for kit, the stage's own boosters (boost_kit.sp)
proc ota_params {stage corner boosters} {
    set op [equations::stage_points $stage $corner [dict get $stage vin]]
    set values [dict create vdd [dict get $stage vdd] vref [dict get $stage vin] cload [dict get $stage cload]]
    foreach group {pair tail fold pcas ncas mirror} {
        dict set values ${group}_l [dict get $stage $group l]
        dict set values ${group}_w [dict get $stage $group w]
        dict set values ${group}_nf [dict get $stage $group nf]
    }
    set res [dict get $stage res]
    dict set values res_l [dict get $res length]
    dict set values res_ideal [equations::segment $corner [dict get $res width] [dict get $res length]]
    dict for {group volts} [dict get $op gates] { dict set values vb_$group $volts }
    if {$boosters ne "kit"} {
        dict set values boost_p $boosters
        dict set values boost_n $boosters
        return "[param_lines $values].include boost_ideal.sp\n"
    }

    # booster N is described from vdd, so its gate voltages are turned back
    foreach {which prefix} {boost_p bp boost_n bn} {
        set inner [dict get $stage $which stage]
        set inner_op [equations::stage_points $inner $corner [dict get $inner out]]
        foreach group {pair tail fold pcas mirror} {
            foreach key {l w nf} { dict set values ${prefix}_${group}_$key [dict get $inner $group $key] }
        }
        foreach group {tail fold pcas} {
            set volts [dict get $inner_op gates $group]
            if {$which eq "boost_n"} { set volts [expr {[dict get $stage vdd] - $volts}] }
            dict set values ${prefix}_vb_$group $volts
        }
    }
    return "[param_lines $values].include boost_kit.sp\n"
}

# ngspice runs of {name deck corner-text design-text}, a few at once, one thread each;
# returns name -> figures, or name -> {error message}
proc run_all {runs} {
    set jobs [expr {min(8, max(1, [exec nproc]))}]
    set pending $runs
    set running [dict create]
    set results [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            lassign [lindex $pending 0] name deck corner design
            set pending [lrange $pending 1 end]
            set dir [file join $::work $name]
            file mkdir $dir
            foreach path [glob $::cases/*.sp] { file copy -force $path $dir }
            write_text [file join $dir corner.sp] $corner
            write_text [file join $dir design.sp] $design
            tables::write_spiceinit $dir
            set ch [open "|sh -c {cd '$dir' && SPICE_USERINIT_DIR=. exec ngspice -b $deck > run.log 2>&1}" r]
            dict set running $ch $name
        }
        set ch [lindex [dict keys $running] 0]
        set name [dict get $running $ch]
        dict unset running $ch
        read $ch
        set failed [catch {close $ch} message]
        set log [file join $::work $name run.log]
        set text [expr {[file readable $log] ? [read_text $log] : ""}]
        if {$failed} {
            dict set results $name [list error "ngspice failed: $message ($log)"]
        } elseif {[regexp -line {^\s*(Error|ERROR)\y.*$} $text line]} {
            dict set results $name [list error "$log: $line"]
        } elseif {![string match "*equations deck done*" $text]} {
            dict set results $name [list error "$log: the deck did not run to its end"]
        } else {
            set figures [dict create]
            foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)\s*$} $text] {
                if {[string is double -strict $value]} { dict set figures $key $value }
            }
            dict set results $name $figures
        }
    }
    return $results
}

# one figure of a run; a missing run or figure is an error
proc figure {run key} {
    if {![dict exists $::results $run]} { error "no run $run" }
    set figures [dict get $::results $run]
    if {[dict exists $figures error]} { error "run $run: [dict get $figures error]" }
    if {![dict exists $figures $key]} { error "run $run printed no $key ([file join $::work $run run.log])" }
    return [dict get $figures $key]
}

# ---------------------------------------------------------------- design points

set ota_boosted [dict merge $ota [dict create boost_p [list gain $boost] boost_n [list gain $boost]]]
set op          [equations::stage_points $ota_boosted $tt27 0.78]

set hd2_design [param_lines [dict merge $node {with_nfet 1 with_pfet 1}]]
set hd2_nfet   [param_lines [dict merge $node {with_nfet 1 with_pfet 0}]]
set hd2_pfet   [param_lines [dict merge $node {with_nfet 0 with_pfet 1}]]

proc ptat_params {cell} {
    dict with cell {}
    param_lines [dict create a3 $a3 a4 $a4 bl $l bw $w rseg_n [dict get $res series] \
                     rseg_l [dict get $res length] vd4 $vd4]
}
proc vgs_params {cell} {
    dict with cell {}
    param_lines [dict create a6 $a6 bl6 $l bw6 $w r6seg_n [dict get $res series] \
                     r6seg_l [dict get $res length] vd6 $vd6]
}

# booster P of the hand sizing (check_design.tcl reads it), placed on the main stage at tt_27
set paper_main [lindex [equations::placed $paper $tt27] 0]
set booster [dict get $paper_main boost_p stage]
set paper_op [equations::stage_points $paper_main $tt27 [dict get $paper_main vin]]
set booster_load [dict get [equations::small [dict get $paper_op points pcas2] $tt27] cgg]
proc booster_params {stage corner load} {
    set op [equations::stage_points $stage $corner [dict get $stage out]]
    set values [dict create vdd [dict get $stage vdd] vin [dict get $stage vin] vout [dict get $stage out] cload $load]
    foreach group {pair tail fold pcas mirror} {
        dict set values ${group}_l [dict get $stage $group l]
        dict set values ${group}_w [dict get $stage $group w]
        dict set values ${group}_nf [dict get $stage $group nf]
    }
    foreach group {tail fold pcas} { dict set values vb_$group [dict get $op gates $group] }
    return [param_lines $values]
}

# ---------------------------------------------------------------- ngspice runs

# the check OTA with the boosters of the hand sizing, placed at each corner of the loop checks
set with_boosters [dict create main $ota boost_p [dict get $paper boost_p] boost_n [dict get $paper boost_n] \
                       bias [dict get $paper bias]]
set loop_corners [list $tt27 [equations::corner ss_85 ss 85 1.2] [equations::corner fs_85 fs 85 1.2]]
foreach corner $loop_corners {
    set kit([dict get $corner name]) [lindex [equations::placed $with_boosters $corner] 0]
}

# the same check OTA with the boosters of the earlier hand sizing (paper_early.tcl), whose loop
# lies near 50 deg
set early [apply {{path} { source $path; return $paper }} $cases/paper_early.tcl]
set early_main [dict merge [dict get $early main] {vdd 1.2 res {width 5p73 length 5 series 1 parallel 2}}]
dict unset early_main bias_noise
set with_early [dict create main $early_main boost_p [dict get $early boost_p] boost_n [dict get $early boost_n] \
                    bias [dict get $early bias]]
foreach corner $loop_corners {
    set kit_early([dict get $corner name]) [lindex [equations::placed $with_early $corner] 0]
}

set tt [corner_text tt 27]
set runs [list \
    [list op        ota_op.sp          $tt [ota_params $ota $tt27 $boost]] \
    [list ac_plain  ota_ac.sp          $tt [ota_params $ota $tt27 0]] \
    [list ac_boost  ota_ac.sp          $tt [ota_params $ota $tt27 $boost]] \
    [list loop_ideal ota_loop.sp       $tt [ota_params $ota $tt27 $boost]] \
    [list booster   booster.sp         $tt [booster_params $booster $tt27 $booster_load]] \
    [list noise     ota_noise.sp       $tt [ota_params $ota $tt27 $boost]] \
    [list ideal     ota_noise_ideal.sp $tt [ota_params $ota $tt27 $boost]] \
    [list hd2_both  hd2.sp             $tt $hd2_design] \
    [list hd2_nfet  hd2.sp             $tt $hd2_nfet] \
    [list hd2_pfet  hd2.sp             $tt $hd2_pfet]]
foreach temp {-40 27 85} {
    lappend runs [list ptat_$temp ptat.sp [corner_text tt $temp] [ptat_params $ptat_cell]]
    lappend runs [list vgsr_$temp vgsr.sp [corner_text tt $temp] [vgs_params $vgs_cell]]
}
lappend runs [list probe_toy probe_toy.sp $tt ""]
foreach corner $loop_corners {
    set name [dict get $corner name]
    lappend runs [list loop_$name ota_loop.sp [corner_text [dict get $corner process] [dict get $corner temp]] \
                      [ota_params $kit($name) $corner kit]]
    lappend runs [list loop_early_$name ota_loop.sp [corner_text [dict get $corner process] [dict get $corner temp]] \
                      [ota_params $kit_early($name) $corner kit]]
}
for {set seed 1} {$seed <= 40} {incr seed} {
    lappend runs [list mc_$seed ota_mc.sp [corner_text tt 27 $seed] [ota_params $ota $tt27 $boost]]
}
set results [run_all $runs]

# ---------------------------------------------------------------- headroom

# equation device names and the test circuit's
set devices {pair1 m1 pair2 m2 tail1 mt1 tail2 mt2 fold1 mf1 fold2 mf2
             pcas1 mp1 pcas2 mp2 ncas1 mn1 ncas2 mn2 mirror1 mm1 mirror2 mm2}

test headroom-op {every device's VDS - VDSAT within 30 mV of the op run (tt_27, out at Vref)} -body {
    set bad {}
    foreach {name deck} $devices {
        set p [dict get $op points $name]
        set eq [expr {[dict get $p vds] - [dict get $p vdsat]}]
        set sim [expr {[figure op ${deck}_vds] - [figure op ${deck}_vdsat]}]
        if {abs($eq - $sim) > 0.030} { lappend bad [format "%s %.1f/%.1f mV" $name [expr {$eq * 1e3}] [expr {$sim * 1e3}]] }
        if {![info exists worst] || abs($eq - $sim) > abs([lindex $worst 1])} { set worst [list $name [expr {$eq - $sim}]] }
    }
    puts [format "figure: headroom-op largest error %s %+.1f mV" [lindex $worst 0] [expr {[lindex $worst 1] * 1e3}]]
    set bad
} -result {}

# fold node where the folding sources' slack is zero at out = Vref
proc fold_edge {stage corner} {
    set low 0.9
    set high 1.1
    for {set k 0} {$k < 30} {incr k} {
        set mid [expr {($low + $high) / 2}]
        set slack [equations::headroom [dict replace $stage vfold $mid] $corner [dict get $stage vin]]
        if {[lindex [dict get $slack fold1] 0] > 0} { set low $mid } else { set high $mid }
    }
    return [expr {($low + $high) / 2}]
}
set edge [fold_edge $ota $tt27]

test headroom-inside {a fold node 3 mV under its edge leaves the least slack positive} -body {
    set stage [dict replace $ota vfold [expr {$edge - 0.003}]]
    lassign [equations::check_headroom [equations::headroom $stage $tt27 0.78] $tt27] name slack
    list $name [expr {$slack > 0 && $slack < 0.005}]
} -result {fold1 1}

test headroom-outside {a fold node 3 mV over its edge stops with the folding source named} -body {
    set stage [dict replace $ota vfold [expr {$edge + 0.003}]]
    equations::check_headroom [equations::headroom $stage $tt27 0.78] $tt27
} -returnCodes error -match glob -result {headroom: fold1 at tt_27, out 0.780 V: VDS - VDSAT 4?.? mV, under the 50 mV margin}

test least-both-orders {the least slack is found in either order} -body {
    list [lindex [equations::least {a {0.010 0.78} b {0.020 0.78}}] 0] \
         [lindex [equations::least {b {0.020 0.78} a {0.010 0.78}}] 0]
} -result {a a}

test worst-both-orders {the worst corner is found in either order, for both senses} -body {
    list [lindex [equations::worst {x {gbw 21e6} y {gbw 25e6}} gbw min] 0] \
         [lindex [equations::worst {y {gbw 25e6} x {gbw 21e6}} gbw min] 0] \
         [lindex [equations::worst {x {noise 21e-9} y {noise 23e-9}} noise max] 0] \
         [lindex [equations::worst {y {noise 23e-9} x {noise 21e-9}} noise max] 0]
} -result {x x y y}

test worst-garbled {a figure that is no number is refused} -body {
    equations::worst {x {gbw 21e6} y {gbw abc}} gbw min
} -returnCodes error -result {corner y: gbw 'abc' is no number}

# ---------------------------------------------------------------- paper command

# the hand sizing with one key replaced, in the work folder
proc paper_variant {name path value} {
    set design $::paper
    dict set design {*}$path $value
    set file [file join $::work $name.tcl]
    write_text $file "set paper [list $design]\n"
    return $file
}

test paper-headroom-stops {the paper command stops with the device and corner named where a slack is negative} -body {
    set file [paper_variant fold_high {main vfold} 1.1]
    list [catch {exec tclsh tcl/sizer.tcl paper --design $file 2>@1} message] $message
} -match glob -result {1 {paper: headroom: fold1 at tt_27, out * V: VDS - VDSAT * mV, under the 50 mV margin*}}

test paper-limits-missing-row {a limits file without the offset row is refused before any corner is run} -body {
    set text [read_text signoff/readout.limits.toml]
    set cut [string first {name = "offset"} $text]
    set from [string last {[[spec]]} $text $cut]
    set to [string first {[[spec]]} $text $cut]
    set limits [file join $work no_offset.toml]
    write_text $limits "[string range $text 0 $from-1][string range $text $to end]"
    list [catch {exec tclsh tcl/sizer.tcl paper --limits $limits 2>@1} message] $message
} -match glob -result {1 {paper: the limits file has no row offset*}}

# ---------------------------------------------------------------- corners

test corners-limits {the limits file gives the 11 sign-off corners in its order} -body {
    set names [lmap c [equations::corners signoff/readout.limits.toml] { dict get $c name }]
    list [llength $names] [lindex $names 0] [lindex $names 4] [lindex $names end]
} -result {11 tt_27 ss_85 fs_85}

# the limits file with one text replaced, in the work folder
proc limits_variant {name from to} {
    set text [read_text signoff/readout.limits.toml]
    set at [string first $from $text]
    if {$at < 0} { error "no '$from' in the limits file" }
    set path [file join $::work $name.toml]
    write_text $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

test corners-pairing {a corner whose resistors differ from the tables' pairing is refused} -body {
    equations::corners [limits_variant ss_low "process = \"ss\"\nvdd = 1.2\ntemp = -40\nres = \"high\"" \
                            "process = \"ss\"\nvdd = 1.2\ntemp = -40\nres = \"low\""]
} -returnCodes error -match glob -result {*ss_low.toml: corner ss_m40 has res low, the tables hold high}

test corners-no-temp {a corner without its temperature is refused} -body {
    equations::corners [limits_variant no_temp "name = \"tt_85\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 85" \
                            "name = \"tt_85\"\nprocess = \"tt\"\nvdd = 1.2"]
} -returnCodes error -match glob -result {*no_temp.toml: a corner has no temp}

# ---------------------------------------------------------------- refusals

test missing-table {a table folder without the device's table is refused} -body {
    file mkdir [file join $work empty]
    equations::tables [file join $work empty]
    catch {equations::stage_points $ota $tt27 0.78} message
    equations::tables build/tables
    set message
} -match glob -result {*/empty/nfet_01v8_lvt/tt_1v2.csv:1: no readable table file}

test outside-grid {a pair length off the grid is refused} -body {
    equations::stage_points [dict replace $ota pair {device nfet_01v8_lvt l 0.6 w 10 nf 4}] $tt27 0.78
} -returnCodes error -match glob -result {pair: *l 0.6 um is not on the grid*}

test outside-sub-grid {a cascode below the small-signal sub-grid gets no noise figure} -body {
    set stage [dict replace $ota_boosted vfold 0.86]
    equations::noise [equations::stage_points $stage $tt27 0.78] $stage $tt27
} -returnCodes error -match glob -result {pcas2: *vds 0.0* V is outside the small-signal sub-grid 0.1 .. 1.2 V}

test resistor-outside {a resistor segment shorter than the table's 5 um is refused} -body {
    equations::resistance $tt27 {width 5p73 length 4.9 series 1 parallel 2}
} -returnCodes error -result {res_xhigh_po_5p73: length 4.9 um is outside the table's 5 .. 20 um}

# a table folder of links to the built tables with one junction file garbled
proc garbled_tables {name line text} {
    set dir [file join $::work $name]
    file mkdir $dir/junctions
    foreach sub [glob -directory build/tables -type d *] {
        if {[file tail $sub] ni {junctions stamps run}} {
            file link -symbolic [file join $dir [file tail $sub]] [file normalize $sub]
        }
    }
    set lines [split [string trimright [read_text build/tables/junctions/tt.csv] \n] \n]
    lset lines $line $text
    write_text $dir/junctions/tt.csv "[join $lines \n]\n"
    return $dir
}

test junction-garbled {a junction row with a non-number is refused with file and line} -body {
    set row [split [lindex [split [read_text build/tables/junctions/tt.csv] \n] 4] ,]
    lset row 4 0.0o121
    equations::tables [garbled_tables garbled_number 4 [join $row ,]]
    catch {equations::junction nfet_01v8_lvt 0.15 10 $tt27} message
    equations::tables build/tables
    set message
} -match glob -result {*garbled_number/junctions/tt.csv:5: cjd '0.0o121' is no number}

test junction-short {a junction row with a field missing is refused} -body {
    set row [split [lindex [split [read_text build/tables/junctions/tt.csv] \n] 4] ,]
    equations::tables [garbled_tables garbled_short 4 [join [lrange $row 0 end-1] ,]]
    catch {equations::junction nfet_01v8_lvt 0.15 10 $tt27} message
    equations::tables build/tables
    set message
} -match glob -result {*garbled_short/junctions/tt.csv:5: * fields, * expected}

test junction-missing-length {a length with no junction row is refused} -body {
    equations::junction nfet_01v8_lvt 0.6 10 $tt27
} -returnCodes error -result {junctions/tt.csv: no row for nfet_01v8_lvt at l 0.6 um, w 10 um}

# ---------------------------------------------------------------- gain and GBW

test dc-gain-plain {DC gain of the unboosted core within 3 dB of the ac run} -body {
    set eq [equations::db [equations::dc_gain [equations::stage_points $ota $tt27 0.78] $ota $tt27]]
    set sim [figure ac_plain dc_gain_db]
    set text [format %.1f/%.1f $eq $sim]
    puts "figure: dc-gain-plain $text"
    list [expr {abs($eq - $sim) <= 3}] $text
} -match glob -result {1 *}

test dc-gain-boosted {DC gain with boosters of gain 30 within 3 dB of the ac run} -body {
    set eq [equations::db [equations::dc_gain $op $ota_boosted $tt27]]
    set sim [figure ac_boost dc_gain_db]
    set text [format %.1f/%.1f $eq $sim]
    puts "figure: dc-gain-boosted $text"
    list [expr {abs($eq - $sim) <= 3}] $text
} -match glob -result {1 *}

test dc-gain-boost-factor {the boosters raise the gain by at least 20 dB in both the equation and the run} -body {
    set plain [equations::db [equations::dc_gain [equations::stage_points $ota $tt27 0.78] $ota $tt27]]
    set boosted [equations::db [equations::dc_gain $op $ota_boosted $tt27]]
    list [expr {$boosted - $plain >= 20}] [expr {[figure ac_boost dc_gain_db] - [figure ac_plain dc_gain_db] >= 20}]
} -result {1 1}

test dc-gain-booster {DC gain of booster P of the hand sizing (simple mirror, no degeneration) within 3 dB of the ac run} -body {
    set eq [equations::db [equations::dc_gain [equations::stage_points $booster $tt27 [dict get $booster out]] $booster $tt27]]
    set sim [figure booster dc_gain_db]
    set text [format %.1f/%.1f $eq $sim]
    puts "figure: dc-gain-booster $text"
    list [expr {abs($eq - $sim) <= 3}] $text
} -match glob -result {1 *}

test booster-unity {unity-gain frequency of booster P of the hand sizing, loaded by the gate of the cascode\
        that it drives, within 10 % of the ac run} -body {
    set eq [equations::booster_unity [equations::booster $paper_main $tt27 boost_p $booster_load]]
    set sim [figure booster ugf_hz]
    set text [format "%.1f/%.1f MHz" [expr {$eq / 1e6}] [expr {$sim / 1e6}]]
    puts "figure: booster-unity $text"
    list [within $eq $sim 0.10] $text
} -match glob -result {1 *}

test doublet-hand {doublet of fu 100 MHz, A0 100 and eta 0.25 is 1 MHz times (1 + 100 / 1.25), 81 MHz} -body {
    within [equations::doublet 100e6 100 0.25] 81e6 1e-9
} -result 1

test doublet-garbled {a doublet of a missing or negative figure, or of no gain, is refused} -body {
    list [catch {equations::doublet "" 100 0.25}] [catch {equations::doublet 100e6 -1 0.25}] \
         [catch {equations::doublet 100e6 0 0.25}] [catch {equations::doublet 100e6 100 x}]
} -result {1 1 1 1}

test booster-rule-edges {fu just under 3 times the loop's is low and just over is met; fu just over the held\
        node's pole is high and just under is met} -body {
    list [equations::booster_rule 119.9e6 40e6 500e6] [equations::booster_rule 120.1e6 40e6 500e6] \
         [equations::booster_rule 500.1e6 40e6 500e6] [equations::booster_rule 499.9e6 40e6 500e6]
} -result {low {} high {}}

test booster-rule-both {a booster under 3 times the loop's and over the held node's pole is named low, whichever of\
        the two bounds is the larger} -body {
    list [equations::booster_rule 100e6 40e6 90e6] [equations::booster_rule 100e6 90e6 40e6]
} -result {low low}

test booster-rule-garbled {a missing, zero or garbled frequency is refused} -body {
    list [catch {equations::booster_rule "" 40e6 500e6}] [catch {equations::booster_rule 100e6 0 500e6}] \
         [catch {equations::booster_rule 100e6 40e6 abc}]
} -result {1 1 1}

test current {supply current 2 (ipair + ibranch) within 5 % of the op run} -body {
    set eq [expr {2 * ([dict get $ota ipair] + [dict get $ota ibranch])}]
    set sim [figure op idd]
    set text [format "%.1f/%.1f uA" [expr {$eq * 1e6}] [expr {$sim * 1e6}]]
    puts "figure: current $text"
    list [within $eq $sim 0.05] $text
} -match glob -result {1 *}

# the loop gain of probe_toy.sp by hand: 1000 / (1 + j w 10 kOhm c) with c = 1.5 pF
proc toy_hand {f {c 1.5e-12}} {
    set x [expr {2 * acos(-1) * $f * 1e4 * $c}]
    list [expr {1000 / (1 + $x ** 2)}] [expr {-1000 * $x / (1 + $x ** 2)}]
}
proc toy_apart {value hand} {
    expr {hypot([lindex $value 0] - [lindex $hand 0], [lindex $value 1] - [lindex $hand 1])
          / hypot([lindex $hand 0], [lindex $hand 1])}
}

test probe-toy-run {the probe deck's double injection gives the toy loop's gain at 1 MHz within 0.1 %} -body {
    expr {[toy_apart [list [figure probe_toy loop_re] [figure probe_toy loop_im]] [toy_hand 1e6]] <= 1e-3}
} -result 1

# the same loop as a network: 0.1 S from inn into out, 10 kOhm and 1 pF on out, 0.5 pF on inn
set toy_network [list {out inn} {{1e-4 0.1 0.0} {0.0 0.0 0.0}} {{1e-12 0.0 0.0} {0.0 0.5e-12 0.0}} {}]
test probe-toy-equation {the equation's double injection gives the toy loop's gain at 1 and 10 MHz within 0.1 %} -body {
    list [expr {[toy_apart [equations::loop_gain $toy_network 1e6] [toy_hand 1e6]] <= 1e-3}] \
         [expr {[toy_apart [equations::loop_gain $toy_network 1e7] [toy_hand 1e7]] <= 1e-3}]
} -result {1 1}

test probe-toy-input {the input's 0.5 pF counts: at 10 MHz the toy loop without it reads over 10 % apart} -body {
    set bare [lreplace $toy_network 2 2 {{1e-12 0.0 0.0} {0.0 0.0 0.0}}]
    list [expr {[toy_apart [equations::loop_gain $bare 1e7] [toy_hand 1e7]] > 0.10}] \
         [expr {[toy_apart [equations::loop_gain $bare 1e7] [toy_hand 1e7 1e-12]] <= 1e-3}]
} -result {1 1}

set ideal_loop [equations::loop $op $ota_boosted $tt27]

test phase-margin {phase margin in unity feedback with ideal boosters of gain 30 within 1.5 deg of the probe run} -body {
    set eq [dict get $ideal_loop pm]
    set sim [figure loop_ideal pm_deg]
    set text [format "%.2f/%.2f deg" $eq $sim]
    puts "figure: phase-margin $text"
    list [expr {abs($eq - $sim) <= 1.5}] $text
} -match glob -result {1 *}

test gbw {unity-gain frequency in unity feedback with ideal boosters of gain 30 within 5 % of the probe run} -body {
    set eq [dict get $ideal_loop ugf]
    set sim [figure loop_ideal ugf_hz]
    set text [format "%.2f/%.2f MHz, first order %.2f MHz" [expr {$eq / 1e6}] [expr {$sim / 1e6}] \
                  [expr {[equations::gbw_first $op $ota_boosted $tt27] / 1e6}]]
    puts "figure: gbw $text"
    list [within $eq $sim 0.05] $text
} -match glob -result {1 *}

# the boosters of the check OTA at tt_27 as the loop sees them
set kit_op [equations::stage_points $kit(tt_27) $tt27 [dict get $kit(tt_27) vin]]
foreach {which cascode} {boost_p pcas2 boost_n ncas2} {
    set load [dict get [equations::small [dict get $kit_op points $cascode] $tt27] cgg]
    set response($which) [equations::booster $kit(tt_27) $tt27 $which $load]
}

test booster-network-dc {booster P's own network at 1 kHz within 1 dB of the booster run's DC gain, and each\
        booster's within 3 dB of its closed-form DC gain} -body {
    set checks {}
    foreach which {boost_p boost_n} {
        lassign [equations::booster_gain $response($which) 1e3] re im
        set gain($which) [expr {hypot($re, $im)}]
        lappend checks [expr {[db_apart $gain($which) [dict get $response($which) a0]] <= 3}]
    }
    set text [format "%.1f/%.1f dB" [equations::db $gain(boost_p)] [figure booster dc_gain_db]]
    puts "figure: booster-network-dc $text"
    list [expr {abs([equations::db $gain(boost_p)] - [figure booster dc_gain_db]) <= 1}] {*}$checks $text
} -match glob -result {1 1 1 *}

test booster-unbounded {with each booster's response replaced by its DC gain and no input capacitance the loop\
        equals the loop with ideal boosters of that gain, and its phase margin lies above the loop with the boosters'\
        own response} -body {
    set flat [dict create]
    set ideal $kit(tt_27)
    foreach which {boost_p boost_n} {
        set a0 [dict get $response($which) a0]
        dict set flat $which [dict create a0 $a0 cin 0.0]
        dict set ideal $which [list gain $a0]
    }
    set unbounded [equations::loop $kit_op $kit(tt_27) $tt27 $flat]
    set gains [equations::loop $kit_op $ideal $tt27]
    set own [equations::loop $kit_op $kit(tt_27) $tt27]
    list [within [dict get $unbounded ugf] [dict get $gains ugf] 1e-6] \
         [expr {abs([dict get $unbounded pm] - [dict get $gains pm]) < 1e-6}] \
         [expr {[dict get $unbounded pm] > [dict get $own pm]}]
} -result {1 1 1}

test held-node-hand {the pole of booster P's held node is (gm + gmb) / (2 pi C) of pcas2, with C summed by hand at\
        f2 from cdd of pair2 and fold2, css of pcas2, the junctions of those three terminals and booster P's input,\
        within 0.5 %} -body {
    set pts [dict get $kit_op points]
    foreach name {pair2 fold2 pcas2} { set part($name) [equations::small [dict get $pts $name] $tt27] }
    set vfold [dict get $kit(tt_27) vfold]
    set terminals {}
    foreach {name geometry side} {pair2 drain_geometry n fold2 drain_geometry p pcas2 source_geometry p} {
        lassign [equations::$geometry [dict get $part($name) w] [dict get $part($name) nf]] ad pd
        lappend terminals [dict create device [dict get $part($name) device] l [dict get $part($name) l] \
                               w [dict get $part($name) w] ad $ad pd $pd edge 0 side $side]
    }
    set junctions [lindex [equations::node_junctions $terminals $vfold [dict get $kit(tt_27) vdd] $tt27] 0]
    set c [expr {[dict get $part(pair2) cdd] + [dict get $part(fold2) cdd] + [dict get $part(pcas2) css] + $junctions \
                     + [dict get $response(boost_p) cin]}]
    set hand [expr {([dict get $part(pcas2) gm] + [dict get $part(pcas2) gmb]) / (2 * acos(-1) * $c)}]
    set eq [dict get [equations::loop $kit_op $kit(tt_27) $tt27] boosters boost_p node]
    set text [format "%.1f/%.1f MHz, C %.1f fF" [expr {$eq / 1e6}] [expr {$hand / 1e6}] [expr {$c * 1e15}]]
    puts "figure: held-node-hand $text"
    list [within $eq $hand 0.005] $text
} -match glob -result {1 *}

test booster-one-pole {the one-pole A0 / (1 + jf A0 / fu) at each booster's own fu has a gain of 1 within 1 %;\
        the loop on it reads a phase margin under the loop on the boosters' own networks and within 3 deg of the\
        probe run with transistor boosters at tt_27} -body {
    set pole [dict create]
    set checks {}
    foreach which {boost_p boost_n} {
        set fu [equations::booster_unity $response($which)]
        dict set pole $which [dict create a0 [dict get $response($which) a0] fu $fu cin [dict get $response($which) cin]]
        lassign [equations::booster_gain [dict get $pole $which] $fu] re im
        lappend checks [expr {abs(hypot($re, $im) - 1) <= 0.01}]
    }
    set one [dict get [equations::loop $kit_op $kit(tt_27) $tt27 $pole] pm]
    set own [dict get [equations::loop $kit_op $kit(tt_27) $tt27] pm]
    set sim [figure loop_tt_27 pm_deg]
    set text [format "one-pole %.2f, own networks %.2f, probe run %.2f deg" $one $own $sim]
    puts "figure: booster-one-pole $text"
    list {*}$checks [expr {$one < $own}] [expr {abs($one - $sim) <= 3}] $text
} -match glob -result {1 1 1 1 *}

# the loop with the hand sizing's transistor boosters at three corners
foreach corner $loop_corners {
    set name [dict get $corner name]
    test loop-$name "unity-gain frequency within 5 % and phase margin within 1.5 deg of the probe run\
            with transistor boosters at $name" -body {
        set stage $kit($name)
        set result [equations::loop [equations::stage_points $stage $corner [dict get $stage vin]] $stage $corner]
        set ugf [dict get $result ugf]
        set pm [dict get $result pm]
        set text [format "%.2f/%.2f MHz, %.2f/%.2f deg" [expr {$ugf / 1e6}] [expr {[figure loop_$name ugf_hz] / 1e6}] \
                      $pm [figure loop_$name pm_deg]]
        puts "figure: loop-$name $text"
        list [within $ugf [figure loop_$name ugf_hz] 0.05] [expr {abs($pm - [figure loop_$name pm_deg]) <= 1.5}] $text
    } -match glob -result {1 1 *}
}

# the loop of the earlier hand sizing, whose boosters lie near the loop's unity-gain frequency
foreach corner $loop_corners {
    set name [dict get $corner name]
    test loop-early-$name "with the earlier hand sizing's transistor boosters at $name, unity-gain frequency within\
            5 % and phase margin within 1.5 deg of the probe run" -body {
        set stage $kit_early($name)
        set result [equations::loop [equations::stage_points $stage $corner [dict get $stage vin]] $stage $corner]
        set ugf [dict get $result ugf]
        set pm [dict get $result pm]
        set text [format "%.2f/%.2f MHz, %.2f/%.2f deg" [expr {$ugf / 1e6}] \
                      [expr {[figure loop_early_$name ugf_hz] / 1e6}] $pm [figure loop_early_$name pm_deg]]
        puts "figure: loop-early-$name $text"
        list [within $ugf [figure loop_early_$name ugf_hz] 0.05] \
             [expr {abs($pm - [figure loop_early_$name pm_deg]) <= 1.5}] $text
    } -match glob -result {1 1 *}
}

test gbw-survey {the survey's 1 / (2 pi (R1 + R2) C) lies more than 10 % off the probe run with ideal boosters} -body {
    set survey [equations::gbw_survey $op $ota_boosted $tt27]
    set sim [figure loop_ideal ugf_hz]
    set text [format "%.2f/%.2f MHz" [expr {$survey / 1e6}] [expr {$sim / 1e6}]]
    puts "figure: gbw-survey $text"
    list [within $survey $sim 0.10] $text
} -match glob -result {0 *}

# ---------------------------------------------------------------- noise

set terms [equations::noise_terms $op $ota_boosted $tt27]
proc sim_transistors {} {
    set sum 0.0
    foreach {name deck} $::devices { set sum [expr {$sum + [figure noise ${deck}_onoise] ** 2}] }
    return [expr {sqrt($sum) / [figure noise gain_1mhz]}]
}
proc eq_transistors {} {
    set sum 0.0
    dict for {name value} $::terms { if {$name ne "resistor"} { set sum [expr {$sum + $value}] } }
    return [expr {sqrt($sum)}]
}

test noise-transistors {the transistor terms within 10 % of .noise with the kit's resistors} -body {
    set eq [eq_transistors]
    set sim [sim_transistors]
    set text [format "%.2f/%.2f nV/rtHz" [expr {$eq * 1e9}] [expr {$sim * 1e9}]]
    puts "figure: noise-transistors $text"
    list [within $eq $sim 0.10] $text
} -match glob -result {1 *}

test noise-resistor {4kT R (1 + eta)^2 within 10 % of ideal resistors of the simulated value} -body {
    set eq [expr {sqrt([dict get $terms resistor])}]
    set sim [expr {[figure ideal res_onoise] / [figure ideal gain_1mhz]}]
    set text [format "%.2f/%.2f nV/rtHz" [expr {$eq * 1e9}] [expr {$sim * 1e9}]]
    puts "figure: noise-resistor $text"
    list [within $eq $sim 0.10] $text
} -match glob -result {1 *}

test noise-total {the total within 10 % of the transistor terms and the ideal-resistor term} -body {
    set eq [equations::noise $op $ota_boosted $tt27]
    set res [expr {[figure ideal res_onoise] / [figure ideal gain_1mhz]}]
    set sim [expr {sqrt([sim_transistors] ** 2 + $res ** 2)}]
    set text [format "%.2f/%.2f nV/rtHz" [expr {$eq * 1e9}] [expr {$sim * 1e9}]]
    puts "figure: noise-total $text"
    list [within $eq $sim 0.10] $text
} -match glob -result {1 *}

# At VGS near 0 the table's gamma falls under n/2 (design review T2); 12 pA in 10 um sits there.
test noise-floor-weak {a device at VGS near 0 gets n/2 as its floor gamma; a strongly inverted one keeps the table's} -body {
    set weak [equations::small [equations::point weak {device nfet_01v8_lvt l 0.5 w 10 nf 1 current 1.2e-11} $tt27 0.5 0] $tt27]
    set strong [equations::small [equations::point strong {device nfet_01v8_lvt l 0.5 w 10 nf 1 current 100e-6} $tt27 0.5 0] $tt27]
    set n_half [expr {1 / (2 * [equations::ut 27] * [dict get $weak gm] / [dict get $weak current])}]
    list [expr {[dict get $weak gamma] < $n_half}] [within [dict get $weak floor_gamma] [expr {min($n_half, 2.0 / 3)}] 1e-9] \
         [within [dict get $strong floor_gamma] [dict get $strong gamma] 1e-9]
} -result {1 1 1}

test noise-booster-n-alone {a booster N on a stage without the nfet cascode it drives is refused} -body {
    set stage [dict remove $ota ncas]
    dict set stage boost_n [list stage $booster]
    equations::noise [equations::stage_points $stage $tt27 0.78] $stage $tt27
} -returnCodes error -result {booster N needs the nfet cascode it drives}

test noise-kit-resistor-low {the kit's resistors give under a quarter of the resistor term in .noise} -body {
    expr {[figure noise res_onoise] / [figure ideal res_onoise] < 0.25}
} -result 1

# ---------------------------------------------------------------- offset

test offset-3sigma {3 sigma within 25 % of a 40-sample Monte Carlo (seeds 1 to 40)} -body {
    set values {}
    for {set seed 1} {$seed <= 40} {incr seed} { lappend values [figure mc_$seed vos] }
    set mean [expr {[tcl::mathop::+ {*}$values] / 40.0}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    set sim [expr {3 * sqrt($sum / 39)}]
    set eq [expr {3 * [lindex [equations::offset $op $ota_boosted $tt27] 0]}]
    set text [format "%.2f/%.2f mV" [expr {$eq * 1e3}] [expr {$sim * 1e3}]]
    puts "figure: offset-3sigma $text"
    list [within $eq $sim 0.25] $text
} -match glob -result {1 *}

test offset-seeds-differ {two seeds give two offsets} -body {
    expr {[figure mc_1 vos] != [figure mc_2 vos]}
} -result 1

# ---------------------------------------------------------------- distortion

# c0 and c1 of hd2.sp's node from the tables: cdd of each off device, its drain junctions
proc node_figures {with_nfet with_pfet {swap 0}} {
    set vx [dict get $::node vx]
    set vdd [dict get $::node vdd]
    set c0 [dict get $::node cx]
    set drains {}
    foreach {use device side w l ad pd} [list \
            $with_nfet nfet_01v8_lvt n [dict get $::node nw] [dict get $::node nl] [dict get $::node nad] [dict get $::node npd] \
            $with_pfet pfet_01v8_lvt p [dict get $::node pw] [dict get $::node pl] [dict get $::node pad] [dict get $::node ppd]] {
        if {!$use} { continue }
        set vds [expr {$side eq "n" ? $vx : $vdd - $vx}]
        set h [equations::handle $device $::tt27]
        # The drains are single fingers of 50 and 100 um, in the kit's widest width bin, whose
        # table width is 10 um: its row stands for them per um.
        set c0 [expr {$c0 + [lookup::value $h cdd/w $l 10 27 0 $vds 0] * $w * 1e-6}]
        if {$swap} { set side [expr {$side eq "n" ? "p" : "n"}] }
        lappend drains [dict create device $device l $l w 10 ad [expr {$ad * 1e-12}] pd [expr {$pd * 1e-6}] \
                            edge [expr {$w * 1e-6}] side $side]
    }
    lassign [equations::node_junctions $drains $vx $vdd $::tt27] - c1
    set bare [lmap d $drains { dict replace $d edge 0 }]
    lassign [equations::node_junctions $bare $vx $vdd $::tt27] j0
    return [list [expr {$c0 + $j0}] $c1]
}
proc hd2_of {with_nfet with_pfet {swap 0}} {
    lassign [node_figures $with_nfet $with_pfet $swap] c0 c1
    equations::hd2 [dict get $::node rx] $c0 $c1 [dict get $::node iamp] [dict get $::node freq]
}

foreach {name n p} {both 1 1 nfet 1 0 pfet 0 1} {
    test hd2-$name "HD2 of the node with [string map {both {both drains} nfet {the nfet drain} pfet {the pfet drain}} $name] within 3 dB of the transient" -body {
        set eq [dict get [hd2_of $n $p] hd2]
        set sim [figure hd2_$name hd2]
        set text [format "%.1f/%.1f dBc" [expr {20 * log10($eq)}] [expr {20 * log10($sim)}]]
    puts "figure: hd2-$name $text"
    list [expr {[db_apart $eq $sim] <= 3}] $text
    } -match glob -result {1 *}
}

test hd2-sign {the nfet and pfet drains' c1 have opposite signs, and the sum's sign follows the larger, as the transient's phase shows} -body {
    lassign [node_figures 1 0] - c1n
    lassign [node_figures 0 1] - c1p
    lassign [node_figures 1 1] - c1
    set phase [figure hd2_both hd2_phase]
    set near_pfet [expr {abs(sin(($phase - [figure hd2_pfet hd2_phase]) * acos(-1) / 360)) < 0.5}]
    list [expr {$c1n < 0}] [expr {$c1p > 0}] [expr {$c1 > 0}] $near_pfet
} -result {1 1 1 1}

test hd2-sign-swapped {c1 of the two drains added with one sign lies more than 3 dB off the transient} -body {
    lassign [node_figures 1 0] c0n c1n
    lassign [node_figures 1 1] c0 c1
    set wrong [equations::hd2 [dict get $node rx] $c0 [expr {$c1 - 2 * $c1n}] [dict get $node iamp] [dict get $node freq]]
    expr {[db_apart [dict get $wrong hd2] [figure hd2_both hd2]] > 3}
} -result 1

# The node sits at vdd / 2, so both drains see the same reverse bias and a swap keeps |c1|;
# the swap turns the sign of c1, which the transient's phase shows.
test hd2-drains-swapped {the nfet drain taken as a pfet drain and the reverse turns the sign that the transient shows} -body {
    lassign [node_figures 1 1 1] - wrong
    set phase [figure hd2_both hd2_phase]
    set near_pfet [expr {abs(sin(($phase - [figure hd2_pfet hd2_phase]) * acos(-1) / 360)) < 0.5}]
    expr {($wrong > 0) == $near_pfet}
} -result 0

test hd2-survey {the survey's expression lies more than 3 dB off the transient at w R c0 near 1} -body {
    set eq [dict get [hd2_of 1 1] survey]
    puts [format "figure: hd2-survey %.1f/%.1f dBc" [expr {20 * log10($eq)}] [expr {20 * log10([figure hd2_both hd2])}]]
    expr {[db_apart $eq [figure hd2_both hd2]] > 3}
} -result 1

# ---------------------------------------------------------------- bias

foreach temp {-40 27 85} {
    test bias-ptat-$temp "PTAT loop current within 5 % of the op run at tt, $temp C" -body {
        set eq [dict get [equations::ptat $ptat_cell [dict replace $tt27 temp $temp]] current]
        set sim [figure ptat_$temp iptat]
        set text [format "%.3f/%.3f uA" [expr {$eq * 1e6}] [expr {$sim * 1e6}]]
    puts "figure: bias-ptat-$temp $text"
    list [within $eq $sim 0.05] $text
    } -match glob -result {1 *}
    test bias-vgs-$temp "VGS/R loop current within 5 % of the op run at tt, $temp C" -body {
        set eq [dict get [equations::vgs_r $vgs_cell [dict replace $tt27 temp $temp]] current]
        set sim [figure vgsr_$temp ivgs]
        set text [format "%.3f/%.3f uA" [expr {$eq * 1e6}] [expr {$sim * 1e6}]]
    puts "figure: bias-vgs-$temp $text"
    list [within $eq $sim 0.05] $text
    } -match glob -result {1 *}
}

test bias-flat {the sum at the equation's ratio varies by under 2 % from -40 to 85 C in the op runs} -body {
    set ratio [dict get [equations::bias_flat $ptat_cell $vgs_cell $tt27 {-40 27 85}] ratio]
    set sums [lmap temp {-40 27 85} { expr {$ratio * [figure ptat_$temp iptat] + [figure vgsr_$temp ivgs]} }]
    set spread [expr {([tcl::mathfunc::max {*}$sums] - [tcl::mathfunc::min {*}$sums]) / [lindex $sums 1]}]
    set text [format "ratio %.3f, spread %.2f %%" $ratio [expr {$spread * 100}]]
    puts "figure: bias-flat $text"
    list [expr {$spread < 0.02}] $text
} -match glob -result {1 *}

test bias-missing-key {a PTAT cell without its areas is refused} -body {
    equations::bias_flat $vgs_cell $vgs_cell $tt27 {-40 27 85}
} -returnCodes error -match glob -result {PTAT cell has no a3}

cleanupTests
