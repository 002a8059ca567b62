# ------------------------------------------------------------------------------
# readout_ota.test    sized amplifier schematic against the equation layer
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/equations.tcl
source tcl/xschem.tcl
source tcl/netlist.tcl
equations::tables build/tables
source build/sizing/sizes.tcl
set cases tests/cases/readout_ota
set work  [file join $root build test-readout_ota]
file delete -force $work
file mkdir $work

set schematic design/readout/readout_ota.sch
set names     {tt_27 ss_85 ff_85}

# ---------------------------------------------------------------- helpers

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}
proc read_text {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
proc write_text {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# the kit section of a process at a temperature, as equations.test writes it
proc corner_text {process temp} {
    set res [decks::pairing $process]
    return "[decks::section $process $res $res]\n.temp $temp\n"
}

proc param_lines {values} {
    set text ""
    dict for {name value} $values { append text [format ".param %-10s = %s\n" $name $value] }
    return $text
}

# Parameters of the bench at a corner: supply, Vref, load and the ten bias lines, placed as the
# equation layer places them (equations::bias_lines)
proc bench_params {design corner} {
    lassign [equations::placed $design $corner] main
    set values [dict create vdd [dict get $corner vdd] vref [dict get $main vin] cload [dict get $main cload]]
    set names {bias_tail vb_tail bias_fold vb_fold bias_pcas vb_pcas bias_ncas vb_ncas}
    dict for {line volts} [equations::bias_lines $design $corner] {
        dict set values [expr {[dict exists $names $line] ? [dict get $names $line] : $line}] $volts
    }
    return [param_lines $values]
}

# The netlist with a probe between each booster's output and the cascode gate that it drives, for
# readout_loop.sp: booster P's output moves to gpx and booster N's to gnx, and a 0 V source and a
# 0 A source join each pair of nodes inside readout_ota. A netlist without those two instances
# fails.
proc probed {spice} {
    set text [read_text $spice]
    set count 0
    foreach {from to} {"\nxbp f1 f2 gp " "\nxbp f1 f2 gpx " "\nxbn m1 m2 gn " "\nxbn m1 m2 gnx "} {
        incr count [regsub -nocase $from $text $to text]
    }
    if {$count != 2} { error "$spice: the boosters' instances xbp f1 f2 gp and xbn m1 m2 gn not found" }
    set probes "Vlp gp gpx dc 0 ac 0\nIlp 0 gp dc 0 ac 0\nVln gn gnx dc 0 ac 0\nIln 0 gn dc 0 ac 0\n"
    if {![regsub {(\n\.subckt readout_ota .*?\n)(\.ends)} $text "\\1$probes\\2" text]} {
        error "$spice: no subcircuit readout_ota"
    }
    set path [file join [file dirname $spice] readout_probed.spice]
    write_text $path $text
    return $path
}

# the three columns frequency, magnitude and phase of a loop file that readout_loop.sp writes
proc loop_columns {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^\s*frequency\s+loop_mag\s+loop_phase\s*$} [lindex $lines 0]]} {
        error "$path: the header is not frequency loop_mag loop_phase"
    }
    set columns {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "$path: unparsed line '$line'"
        }
        lappend columns [lrange $line 0 end]
    }
    if {[llength $columns] < 2} { error "$path: fewer than two frequencies" }
    return $columns
}

# ngspice runs of {name corner-text design-text} with DECK on the netlist and FILES beside it,
# three at once, one thread each; returns name -> figures, or name -> {error message}. The
# columns of each loop file that the deck leaves are the figure loop_NAME.
proc run_all {runs deck files} {
    set pending $runs
    set running [dict create]
    set results [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < 3} {
            lassign [lindex $pending 0] name corner design
            set pending [lrange $pending 1 end]
            set dir [file join $::work $name]
            file delete -force $dir
            file mkdir $dir
            file copy -force $::cases/$deck {*}$files $dir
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
        } elseif {![string match "*readout deck done*" $text]} {
            dict set results $name [list error "$log: the deck did not run to its end"]
        } else {
            set figures [dict create]
            foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)\s*$} $text] {
                if {[string is double -strict $value]} { dict set figures $key $value }
            }
            foreach path [glob -nocomplain -directory [file join $::work $name] loop_*.txt] {
                if {[catch {loop_columns $path} columns]} {
                    set figures [list error $columns]
                    break
                }
                dict set figures [file rootname [file tail $path]] $columns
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

# ---------------------------------------------------------------- netlist

# A failed netlist fails the netlist test and leaves every run without its figures.
if {[catch {xschem::netlist $schematic $work} spice]} {
    set netlist_error $spice
    set spice ""
} else {
    set netlist_error ""
}

# devices of each cell and the group of the sizes that they carry
set groups {
    readout_ota     {XMT1 {main tail} XMT2 {main tail} XMF1 {main fold} XMF2 {main fold}
                     XMPC1 {main pcas} XMPC2 {main pcas} XMNC1 {main ncas} XMNC2 {main ncas}
                     XMM1 {main mirror} XMM2 {main mirror}}
    readout_pair    {XM1 {main pair} XM2 {main pair}}
    readout_boost_p {XM1 {boost_p pair} XM2 {boost_p pair} XMT1 {boost_p tail} XMT2 {boost_p tail}
                     XMF1 {boost_p fold} XMF2 {boost_p fold} XMC1 {boost_p pcas} XMC2 {boost_p pcas}
                     XMM1 {boost_p mirror} XMM2 {boost_p mirror}}
    readout_boost_n {XM1 {boost_n pair} XM2 {boost_n pair} XMT1 {boost_n tail} XMT2 {boost_n tail}
                     XMF1 {boost_n fold} XMF2 {boost_n fold} XMC1 {boost_n pcas} XMC2 {boost_n pcas}
                     XMM1 {boost_n mirror} XMM2 {boost_n mirror}}
}

# differences of one device's model, L, W and nf from its group
proc size_errors {cell name device group} {
    set want [dict create model sky130_fd_pr__[dict get $group device] L [dict get $group l] \
                  W [expr {[dict get $group w] * [dict get $group nf]}] nf [dict get $group nf]]
    set found [dict merge [dict create model [dict get $device model]] [dict get $device params]]
    set errors {}
    dict for {key value} $want {
        set got [expr {[dict exists $found $key] ? [dict get $found $key] : "none"}]
        set same [expr {$key eq "model" ? $got eq $value : [string is double -strict $got] && $got == $value}]
        if {!$same} {
            lappend errors "$cell $name $key $got, $value in the sizes"
        }
    }
    return $errors
}

test netlist {the netlist holds readout_ota with its three cells, and every device of the four cells but the pair's
        two dummies carries the size of its group in build/sizing/sizes.tcl} -body {
    if {$netlist_error ne ""} { error $netlist_error }
    set cells [dict map {cell body} [read_subckts $spice] { dict get $body devices }]
    set errors {}
    foreach {instance cell} {XPAIR readout_pair XBP readout_boost_p XBN readout_boost_n} {
        if {![dict exists $cells readout_ota $instance]} {
            lappend errors "readout_ota has no $instance"
        } elseif {[dict get $cells readout_ota $instance model] ne $cell} {
            lappend errors "readout_ota $instance is [dict get $cells readout_ota $instance model], not $cell"
        }
    }
    dict for {cell members} $groups {
        if {![dict exists $cells $cell]} {
            lappend errors "no subcircuit $cell"
            continue
        }
        # every device outside the map but the cells, the segments and the dummies
        foreach name [dict keys [dict get $cells $cell]] {
            if {[string match XR* $name] || $name in {XPAIR XBP XBN XMD1 XMD2 XCCO XCCP XCCN}} { continue }
            if {![dict exists $members $name]} { lappend errors "$cell has an unexpected $name" }
        }
        dict for {name path} $members {
            if {![dict exists $cells $cell $name]} {
                lappend errors "$cell has no $name"
                continue
            }
            lappend errors {*}[size_errors $cell $name [dict get $cells $cell $name] [dict get $sizing {*}$path]]
        }
    }

    # degeneration: R1 and R2 of parallel times series segments each
    set res [dict get $sizing main res]
    set segments [dict filter [dict get $cells readout_pair] key XR*]
    if {[dict size $segments] != 2 * [dict get $res series] * [dict get $res parallel]} {
        lappend errors "readout_pair has [dict size $segments] resistor segments"
    }
    dict for {name device} $segments {
        if {[dict get $device model] ne "sky130_fd_pr__res_xhigh_po_[dict get $res width]"
            || [dict get $device params L] != [dict get $res length]} {
            lappend errors "readout_pair $name is [dict get $device model] L=[dict get $device params L]"
        }
    }

    # compensation capacitors: on out, gp and gn, each the plate of its entry
    foreach {name path net} {XCCO {main cout} out XCCP {boost_p cc} gp XCCN {boost_n cc} gn} {
        if {![dict exists $cells readout_ota $name]} {
            lappend errors "readout_ota has no $name"
            continue
        }
        set device [dict get $cells readout_ota $name]
        set plate [dict get $sizing {*}$path]
        if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1" || [lindex [dict get $device nodes] 0] ne $net
            || [dict get $device params W] != [dict get $plate w] || [dict get $device params L] != [dict get $plate l]} {
            lappend errors "readout_ota $name is [dict get $device model] on [dict get $device nodes] W=[dict get $device params W]\
                            L=[dict get $device params L], the sizes give $plate on $net"
        }
    }
    set errors
} -result {}

# ---------------------------------------------------------------- runs

set corners [lmap corner [equations::corners signoff/readout.limits.toml] {
    if {[dict get $corner name] ni $names} { continue }
    set corner
}]
set runs {}
foreach corner $corners {
    set name [dict get $corner name]
    set predicted($name) [equations::amplifier $sizing $corner]
    lappend runs [list $name [corner_text [dict get $corner process] [dict get $corner temp]] \
                      [bench_params $sizing $corner]]
}
set results [expr {$spice eq "" ? [dict create] : [run_all $runs readout_loop.sp [list $spice [probed $spice]]]}]

# the step at every corner, each run in a folder step_NAME
set step_corners [equations::corners signoff/readout.limits.toml]
set step_runs [lmap corner $step_corners {
    list step_[dict get $corner name] [corner_text [dict get $corner process] [dict get $corner temp]] \
        [bench_params $sizing $corner]
}]
if {$spice ne ""} {
    set results [dict merge $results [run_all $step_runs readout_step.sp [list $spice]]]
}

# ---------------------------------------------------------------- loop

foreach corner $corners {
    set name [dict get $corner name]
    test loop-$name "unity-gain frequency within 5 % and phase margin within 1.5 deg of the probe run at $name,\
            the bounds of equations.test's loop cases" -body {
        set ugf [dict get $predicted($name) gbw]
        set pm [dict get $predicted($name) pm]
        set text [format "%.2f/%.2f MHz, %.2f/%.2f deg, loop gain at 10 kHz %.1f dB" \
                      [expr {$ugf / 1e6}] [expr {[figure $name ugf_hz] / 1e6}] $pm [figure $name pm_deg] \
                      [figure $name dc_loop_db]]
        puts "figure: loop-$name $text"
        list [within $ugf [figure $name ugf_hz] 0.05] [expr {abs($pm - [figure $name pm_deg]) <= 1.5}] $text
    } -match glob -result {1 1 *}
}

# ---------------------------------------------------------------- readers of the runs

test loop-columns-read {a loop file of three columns under its header reads as rows of three numbers} -body {
    write_text [file join $work good.txt] " frequency loop_mag loop_phase\n 1e3 10.0 -0.1\n 1e4 9.0 -5.0\n"
    loop_columns [file join $work good.txt]
} -result {{1e3 10.0 -0.1} {1e4 9.0 -5.0}}

test loop-columns-garbled {a loop file with a word for a number, a short line, another header or one frequency is
        refused, and so is a missing file} -body {
    set found {}
    foreach {name text} {
        word   " frequency loop_mag loop_phase\n 1e3 abc -0.1\n 1e4 9.0 -5.0\n"
        short  " frequency loop_mag loop_phase\n 1e3 10.0\n 1e4 9.0 -5.0\n"
        header " frequency tv loop_phase\n 1e3 10.0 -0.1\n 1e4 9.0 -5.0\n"
        single " frequency loop_mag loop_phase\n 1e3 10.0 -0.1\n"
    } {
        write_text [file join $work $name.txt] $text
        lappend found [catch {loop_columns [file join $work $name.txt]}]
    }
    lappend found [catch {loop_columns [file join $work none.txt]}]
} -result {1 1 1 1 1}

test probed-no-boosters {a netlist without the two boosters' instances is refused, and one without readout_ota too} -body {
    write_text [file join $work no_boosters.spice] ".subckt readout_ota inp inn out vdd vss\nXM1 out inp vss vss nfet\n.ends\n"
    write_text [file join $work no_ota.spice] ".subckt other a b\nxbp f1 f2 gp t f c vdd vss readout_boost_p\nxbn m1 m2 gn t f c vdd vss readout_boost_n\n.ends\n"
    list [catch {probed [file join $work no_boosters.spice]} a] [string match {*boosters' instances*} $a] \
         [catch {probed [file join $work no_ota.spice]} b] [string match {*no subcircuit readout_ota} $b]
} -result {1 1 1 1}

# ---------------------------------------------------------------- whole band

# Whole-band figures of a loop file of readout_loop.sp, read by the equation layer's own band
# reader at the file's 40 points a decade
proc sim_band {run key} {
    set columns [figure $run $key]
    return [equations::band [list equations::sampled $columns] [lindex $columns 0 0] [lindex $columns end 0] 40]
}

# the equation's whole-band figures at each loop corner, at the bench's 40 points a decade
foreach corner $corners {
    set name [dict get $corner name]
    lassign [equations::placed $sizing $corner] main
    set whole($name) [equations::stability [equations::stage_points $main $corner [dict get $main vin]] $main $corner 1e3 1e10 40]
}

# {ok text} of a main loop's figures against the probe run's: the same count of crossings, each
# within 10 %, and the gain margin within 3 dB
proc band_check {eq sim} {
    set ok [expr {[dict get $eq count] == [dict get $sim count]}]
    set parts {}
    foreach a [dict get $eq crossings] b [dict get $sim crossings] {
        if {$a eq "" || $b eq ""} { continue }
        if {![within [lindex $a 0] [lindex $b 0] 0.10]} { set ok 0 }
        lappend parts [format "%.1f/%.1f MHz" [expr {[lindex $a 0] / 1e6}] [expr {[lindex $b 0] / 1e6}]]
    }
    if {abs([dict get $eq gm_db] - [dict get $sim gm_db]) > 3} { set ok 0 }
    set peak [lmap f [list $eq $sim] { expr {[dict get $f peak_db] eq "" ? "none" : [format %.1f [dict get $f peak_db]]} }]
    return [list $ok [format "%d/%d crossings at %s, gain margin %.1f/%.1f dB, peak above the crossing %s/%s dB" \
                          [dict get $eq count] [dict get $sim count] [join $parts {, }] \
                          [dict get $eq gm_db] [dict get $sim gm_db] {*}$peak]]
}

foreach corner $corners {
    set name [dict get $corner name]
    test band-$name "the main loop from 1 kHz to 10 GHz at $name: as many crossings of 1 as the probe run, each\
            within 10 %, and the gain margin within 3 dB" -body {
        lassign [band_check [dict get $whole($name) main] [sim_band $name loop_main]] ok text
        puts "figure: band-$name $text"
        list $ok $text
    } -match glob -result {1 *}
    foreach {which key} {boost_p loop_bp boost_n loop_bn} {
        test local-$which-$name "$which's local loop at $name, a probe between its output and the gate that it\
                drives with the main loop closed: its crossing within 10 % and its phase margin within 5 deg of the\
                probe run" -body {
            set eq [dict get $whole($name) $which]
            set sim [sim_band $name $key]
            set text [format "%.1f/%.1f MHz, %.1f/%.1f deg, %d/%d crossings" [expr {[dict get $eq ugf] / 1e6}] \
                          [expr {[dict get $sim ugf] / 1e6}] [dict get $eq pm] [dict get $sim pm] \
                          [dict get $eq count] [dict get $sim count]]
            puts "figure: local-$which-$name $text"
            list [within [dict get $eq ugf] [dict get $sim ugf] 0.10] [expr {abs([dict get $eq pm] - [dict get $sim pm]) <= 5}] $text
        } -match glob -result {1 1 *}
    }
}

# A deliberate test bug (tests/faults/local_loop_dropped.patch) takes the held node out of each
# booster's drive in a copy of tcl/, so that the local-loop term leaves the equation; booster P's
# local loop at tt_27 then leaves the bounds of local-boost_p-tt_27. The planted equation's
# figures, or its error where the planted loop never crosses 1, come back as one line.
source [file join $root tests planted.tcl]
proc faulty_local {patch corner which} {
    set dir [planted_copy $::root $::work $patch]
    set program [join [list \
        [list cd $::root] \
        [list source [file join $dir tcl equations.tcl]] \
        {equations::tables build/tables} \
        {source build/sizing/sizes.tcl} \
        [list set corner $corner] \
        {lassign [equations::placed $sizing $corner] main} \
        {set op [equations::stage_points $main $corner [dict get $main vin]]} \
        [list set which $which] \
        {set gate [dict get {boost_p gp boost_n gn} $which]} \
        {set local [equations::network $op $main $corner 1 {} inp 1 $which]} \
        {if {[catch {equations::band [list equations::probed_gain $local ${gate}x $gate] 1e3 1e10 40} b]} { puts [list error $b] } else { puts $b }}] \n]
    return [exec tclsh << $program]
}

test fault-local-loop {with the held node out of the boosters' drive (tests/faults/local_loop_dropped.patch), booster\
        P's local loop at tt_27 leaves 10 % in its crossing or 5 deg in its phase margin of the probe run} -body {
    set tt [lindex [lsearch -inline -index 1 [lmap c $corners { list $c [dict get $c name] }] tt_27] 0]
    set planted [faulty_local tests/faults/local_loop_dropped.patch $tt boost_p]
    set sim [sim_band tt_27 loop_bp]
    if {[dict exists $planted error]} {
        set ok 0
        set text "the planted equation gives no local loop: [dict get $planted error]"
    } else {
        set ok [expr {[within [dict get $planted ugf] [dict get $sim ugf] 0.10] && abs([dict get $planted pm] - [dict get $sim pm]) <= 5}]
        set text [format "%.1f/%.1f MHz, %.1f/%.1f deg" [expr {[dict get $planted ugf] / 1e6}] [expr {[dict get $sim ugf] / 1e6}] \
                      [dict get $planted pm] [dict get $sim pm]]
    }
    puts "figure: fault-local-loop $text"
    list $ok $text
} -match glob -result {0 *}

# ---------------------------------------------------------------- step

# After a 10 mV step on inp at 20 ns, the output in unity feedback settles: from 300 ns after the
# step to the end of the run at 1.2 us its peak-to-peak stays under 1 mV, a tenth of the step, and
# it ends within 1 mV of Vref + 10 mV, at every corner. An amplifier that rings keeps or grows its
# swing there, and one that has fallen into another state (the sizing of b5cb59c sat at 31 mV at
# sf_m40) is flat but far from Vref.
foreach corner $step_corners {
    set name [dict get $corner name]
    test step-$name "after a 10 mV step in unity feedback at $name the output's peak-to-peak from 320 ns to 1.2 us\
            is under 1 mV and the output ends within 1 mV of Vref + 10 mV" -body {
        set run step_$name
        set want [expr {[dict get [lindex [equations::placed $sizing $corner] 0] vin] + 0.01}]
        set text [format "%.3f mV from 320 ns, %.3f mV from 100 to 200 ns, %.3f mV from 900 ns, out %.4f V at 1.2 us\
                          against %.4f V" [expr {[figure $run pp_late] * 1e3}] [expr {[figure $run pp_early] * 1e3}] \
                      [expr {[figure $run pp_end] * 1e3}] [figure $run final] $want]
        puts "figure: step-$name $text"
        list [expr {[figure $run pp_late] < 1e-3}] [expr {abs([figure $run final] - $want) < 1e-3}] $text
    } -match glob -result {1 1 *}
}

# ---------------------------------------------------------------- operating point

# Every node below sits one gate-source drop from an ideal bias line (f1, m1) or is held to such
# a node by a booster (f2, m2), so its error is the tables' error in that drop. The equation layer
# keeps 50 mV of VDS - VDSAT on every device; 25 mV, half of it, is the most that a node may move
# before the devices on it lose the margin that the sizer counted on.
set node_bound 0.025

# out is Vref plus the amplifier's systematic offset and Vref over its gain, together under
# 0.3 mV in the predictions at these corners; 1 mV, a sixth of the 6 mV offset limit, is the
# most that the offset figure may miss.
set out_bound 0.001

proc node_check {run nodes target bound} {
    set ok 1
    set parts {}
    foreach node $nodes {
        set sim [figure $run node_$node]
        if {abs($sim - $target) > $bound} { set ok 0 }
        lappend parts [format "%s %.1f mV" $node [expr {($sim - $target) * 1e3}]]
    }
    return [list $ok [format "%.3f V, %s" $target [join $parts {, }]]]
}

foreach corner $corners {
    set name [dict get $corner name]
    lassign [equations::placed $sizing $corner] main
    test fold-$name "f1 and f2 within 25 mV of vfold at $name, half of the equation layer's 50 mV\
            saturation margin" -body {
        lassign [node_check $name {f1 f2} [dict get $main vfold] $node_bound] ok text
        puts "figure: fold-$name $text"
        list $ok $text
    } -match glob -result {1 *}
    test mirror-$name "m1 and m2 within 25 mV of vmirror at $name, half of the equation layer's 50 mV\
            saturation margin" -body {
        lassign [node_check $name {m1 m2} [dict get $main vmirror] $node_bound] ok text
        puts "figure: mirror-$name $text"
        list $ok $text
    } -match glob -result {1 *}
    test out-$name "out within 1 mV of Vref at $name, a sixth of the 6 mV offset limit" -body {
        lassign [node_check $name out [dict get $main vin] $out_bound] ok text
        set text [format "%s, systematic offset %.3f mV predicted" $text \
                      [expr {[dict get $predicted($name) offset_systematic] * 1e3}]]
        puts "figure: out-$name $text"
        list $ok $text
    } -match glob -result {1 *}
}

cleanupTests
