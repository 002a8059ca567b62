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

# Bias lines of the bench at a corner: the main stage's gates and each booster's, placed as
# the equation layer places them. Booster N is described from vdd, so its gates are turned back.
proc bench_params {design corner figures} {
    lassign [equations::placed $design $corner] main
    set vdd [dict get $corner vdd]
    set values [dict create vdd $vdd vref [dict get $main vin] cload [dict get $main cload]]
    dict for {group volts} [dict get $figures gates] { dict set values vb_$group $volts }
    foreach {which prefix} {boost_p bp boost_n bn} {
        set inner [dict get $main $which stage]
        set gates [dict get [equations::stage_points $inner $corner [dict get $inner out]] gates]
        foreach {group line} {tail tail fold fold pcas cas} {
            set volts [dict get $gates $group]
            if {$which eq "boost_n"} { set volts [expr {$vdd - $volts}] }
            dict set values ${prefix}_$line $volts
        }
    }
    return [param_lines $values]
}

# ngspice runs of {name corner-text design-text} on the netlist, three at once, one thread each;
# returns name -> figures, or name -> {error message}
proc run_all {runs spice} {
    set pending $runs
    set running [dict create]
    set results [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < 3} {
            lassign [lindex $pending 0] name corner design
            set pending [lrange $pending 1 end]
            set dir [file join $::work $name]
            file mkdir $dir
            file copy -force $::cases/readout_loop.sp $spice $dir
            write_text [file join $dir corner.sp] $corner
            write_text [file join $dir design.sp] $design
            tables::write_spiceinit $dir
            set ch [open "|sh -c {cd '$dir' && SPICE_USERINIT_DIR=. exec ngspice -b readout_loop.sp > run.log 2>&1}" r]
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
            if {[string match XR* $name] || $name in {XPAIR XBP XBN XMD1 XMD2}} { continue }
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
                      [bench_params $sizing $corner $predicted($name)]]
}
set results [expr {$spice eq "" ? [dict create] : [run_all $runs $spice]}]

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
