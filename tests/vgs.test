# ------------------------------------------------------------------------------
# vgs.test    pair VGS and headroom run
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/vgs.tcl
set work [file join $root build test-vgs]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

# {exit-code output} of one run
proc vgs_run {args} {
    set rc [catch {exec tclsh tcl/vgs.tcl {*}$args 2>@1} out]
    return [list [expr {$rc ? 1 : 0}] $out]
}
# one corner's row of headroom.csv as a dict
proc csv_row {file corner} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set head [split [lindex $lines 1] ,]
    foreach line $lines {
        set cells [split $line ,]
        if {[lindex $cells 0] eq $corner} {
            foreach h $head c $cells { dict set row $h $c }
            return $row
        }
    }
    error "no row $corner in $file"
}

# ---------------------------------------------------------------- least slack

test least-order-1 {least picks the smaller slack when it comes first} -body {
    least {{0.010 tail fs_m40} {0.020 out_top fs_85}}
} -result {0.010 tail fs_m40}
test least-order-2 {least picks the smaller slack when it comes last} -body {
    least {{0.020 out_top fs_85} {0.010 tail fs_m40}}
} -result {0.010 tail fs_m40}
test least-negative {a negative slack is less than a positive one in either order} -body {
    list [least {{-0.001 a x} {0.001 b y}}] [least {{0.001 b y} {-0.001 a x}}]
} -result {{-0.001 a x} {-0.001 a x}}
test least-empty {an empty slack list is refused} -body {
    least {}
} -returnCodes error -match glob -result {*no slack*}
test least-garbled {a slack that is no number is refused} -body {
    least {{abc tail tt_27}}
} -returnCodes error -match glob -result {*no number*}

# ---------------------------------------------------------------- runs at and past the limits

test run-design-vref {at Vref 0.78 V the sum fits at all 11 corners; least slack at the output top, fs_85} -body {
    lassign [vgs_run --vref 0.78 --out $work/v078] rc out
    list $rc [regexp {least slack: \d+ mV \(out_top at fs_85\)} $out] \
        [llength [lrange [split [string trim [exec cat $work/v078/headroom.csv]] \n] 2 end]]
} -result {0 1 11}
test run-just-above {at Vref 0.79 V the output top has no room at fs_85: exit 1, part and corner named} -body {
    lassign [vgs_run --vref 0.79 --out $work/v079] rc out
    list $rc [regexp {headroom does not fit: out_top at fs_85} $out]
} -result {1 1}
test run-just-below {with the sized pair (100 um, L 0.5 um), at Vref 0.68 V the tail is 7 mV short at fs_m40 (at 0.69 V it
        keeps 1 mV): exit 1, part and corner named} -body {
    lassign [vgs_run --vref 0.68 --out $work/v068] rc out
    list $rc [regexp {headroom does not fit: tail at fs_m40} $out]
} -result {1 1}

test run-swing-past {a 0.42 V downward swing leaves the output bottom 4 mV short at ss_85: exit 1, part and corner named} -body {
    lassign [vgs_run --vref 0.78 --swing 0.42 --out $work/s042] rc out
    list $rc [regexp {headroom does not fit: out_low_bottom at ss_85} $out]
} -result {1 1}
test bad-swing {a swing that is no number fails} -body {
    lassign [vgs_run --swing abc] rc out
    list $rc [regexp {take a voltage} $out]
} -result {1 1}

# ---------------------------------------------------------------- second simulation

test second-sim {the reported VGS at tt_27 equals a .dc sweep with the source held at the reported tail node, within 1 mV} -body {
    set row [csv_row $work/v078/headroom.csv tt_27]
    lassign [read_pair build/netlist/readout_pair.spice] dev w l nf
    set f [open tests/cases/vgs/pair_dc.spice]; set deck [read $f]; close $f
    set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set deck [string map [list @LIB@ $lib @VS@ [dict get $row vs_v] @W@ $w @L@ $l @NF@ $nf] $deck]
    file mkdir $work/dc
    set f [open $work/dc/run.spice w]; puts $f $deck; close $f
    set f [open $work/dc/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
    set out [exec sh -c "cd $work/dc && ngspice -b run.spice 2>&1"]
    if {![regexp {VGS_DC (\S+)} $out -> vgs_dc]} { error "no VGS_DC in the second run: $out" }
    set err [expr {abs($vgs_dc - [dict get $row vgs_v])}]
    expr {$err < 1e-3 ? "ok" : "VGS $vgs_dc against [dict get $row vgs_v]"}
} -result ok

# ---------------------------------------------------------------- missing and garbled inputs

test missing-netlist {a missing netlist fails} -body {
    lassign [vgs_run --netlist $work/none.spice --out $work/x1] rc out
    list $rc [regexp {cannot read} $out]
} -result {1 1}
test garbled-netlist {a netlist without the pair line fails} -body {
    set f [open $work/garbled.spice w]
    puts $f ".subckt readout_pair a b\nXM9 a b a b sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1\n.ends"
    close $f
    lassign [vgs_run --netlist $work/garbled.spice --out $work/x2] rc out
    list $rc [regexp {device XM1 is missing from the netlist} $out]
} -result {1 1}
test garbled-netlist-line {a device line without a model fails with the line named} -body {
    set f [open $work/no_model.spice w]; puts $f ".subckt readout_pair a b\nXM9 garbage\n.ends"; close $f
    lassign [vgs_run --netlist $work/no_model.spice --out $work/x4] rc out
    list $rc [regexp {device XM9 has no model} $out]
} -result {1 1}
test missing-limits {a missing corner file fails} -body {
    lassign [vgs_run --limits $work/none.toml --out $work/x3] rc out
    list $rc [regexp {cannot read} $out]
} -result {1 1}
test corner-without-temp {a corner block without temp fails} -body {
    set f [open $work/bad.toml w]; puts $f "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.2\n"; close $f
    lassign [vgs_run --limits $work/bad.toml --out $work/x4] rc out
    list $rc [regexp {has no temp} $out]
} -result {1 1}
test bad-argument {an unknown option fails} -body {
    lassign [vgs_run --bogus 1] rc out
    list $rc [regexp {bad argument} $out]
} -result {1 1}
test help {--help prints the usage, exit 0} -body {
    lassign [vgs_run --help] rc out
    list $rc [string match "Usage: tclsh tcl/vgs.tcl*" $out]
} -result {0 1}

cleanupTests
