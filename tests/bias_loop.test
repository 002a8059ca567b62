# ------------------------------------------------------------------------------
# bias_loop.test    probe and figures of the VGS/R loop bench
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/bias_loop.tcl
set work  [file join $root build test-bias-loop]
set cases [file join $root tests cases bias_loop]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# a small netlist: readout_bias with the given body lines, and a second cell after it
proc netlist {body {after ""}} {
    set text ".subckt readout_bias vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas\n"
    append text [join $body \n] "\n.ends\n" $after
    return $text
}
set follower "XM7 pb d6 g6 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'"
set mirror   "XM6 d6 g6 vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8"

proc probed {text} {
    return [bias_loop::probe_netlist [decks::statements $text]]
}

# a log with the four figures, the one named replaced by VALUE or dropped when VALUE is empty
proc log {{name ""} {value ""}} {
    set values [dict create dc_gain_db 33.4 dc_phase_deg -0.2 ugf_hz 5.1e+05 pm_deg 80.9]
    set text ""
    dict for {key number} $values {
        if {$key eq $name} {
            if {$value eq ""} { continue }
            set number $value
        }
        append text "$key = $number\n"
    }
    return $text
}

# ---------------------------------------------------------------- probe

test probe-follower {the follower's gate, and only it, moves to d6_loop; its other words stay as written} -body {
    set text [probed [netlist [list $mirror $follower]]]
    list [regexp -line -all {^XM7 pb d6_loop g6 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad='int\(\(nf\+1\)/2\) \* W/nf \* 0.29'$} $text] \
         [regexp -line -all {^XM6 d6 g6 vss vss } $text]
} -result {1 1}

test probe-sources {a 0 V and a 0 A source join d6_loop to d6 right after the cell's first line} -body {
    set lines [split [probed [netlist [list $follower]]] \n]
    lrange $lines 2 3
} -result {{Vloop d6_loop d6 dc 0 ac 0} {Iloop 0 d6_loop dc 0 ac 0}}

test probe-other-cell {an nfet with gate d6 and source g6 in another cell is left alone} -body {
    set text [probed [netlist [list $follower] ".subckt other a b\nXM9 x d6 g6 b sky130_fd_pr__nfet_01v8_lvt l=1 w=1\n.ends\n"]]
    list [regexp -line -all {d6_loop} $text] [regexp -line {^XM9 x d6 g6 b } $text]
} -result {3 1}

test probe-continuation {a follower written over continuation lines is found} -body {
    set text [probed [netlist [list "XM7 pb d6 g6 vss" "+ sky130_fd_pr__nfet_01v8_lvt l=1 w=10"]]]
    regexp -line {^XM7 pb d6_loop g6 vss\s+sky130_fd_pr__nfet_01v8_lvt l=1 w=10$} $text
} -result 1

test probe-no-follower {a cell without the follower fails} -body {
    probed [netlist [list $mirror]]
} -returnCodes error -result {readout_bias holds 0 nfets with gate d6 and source g6 where one follower is expected}

test probe-two-followers {a cell with two followers fails and names them} -body {
    probed [netlist [list $follower [string map {XM7 XM8} $follower]]]
} -returnCodes error -result {readout_bias holds 2 nfets with gate d6 and source g6 where one follower is expected: XM7 (line 2), XM8 (line 3)}

test probe-pfet {a pfet with gate d6 and source g6 is no follower} -body {
    probed [netlist [list "XM7 pb d6 g6 vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=10"]]
} -returnCodes error -result {readout_bias holds 0 nfets with gate d6 and source g6 where one follower is expected}

test probe-swapped {an nfet with gate g6 and source d6 is no follower} -body {
    probed [netlist [list "XM7 pb g6 d6 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10"]]
} -returnCodes error -result {readout_bias holds 0 nfets with gate d6 and source g6 where one follower is expected}

test probe-no-cell {a netlist without readout_bias fails} -body {
    probed ".subckt readout_ota a b\n$follower\n.ends\n"
} -returnCodes error -result {the netlist defines readout_bias 0 times where once is expected}

test probe-two-cells {a netlist that defines readout_bias twice fails} -body {
    probed "[netlist [list $follower]][netlist [list $mirror]]"
} -returnCodes error -result {the netlist defines readout_bias 2 times where once is expected}

# ---------------------------------------------------------------- figures

test figures-sound {the four figures are read from the log} -body {
    bias_loop::figures [log] run.log
} -result {dc_gain_db 33.4 dc_phase_deg -0.2 ugf_hz 5.1e+05 pm_deg 80.9}

test figures-gain-just-positive {a loop gain just over 0 dB at 100 Hz is taken} -body {
    dict get [bias_loop::figures [log dc_gain_db 0.001] run.log] dc_gain_db
} -result 0.001

test figures-gain-zero {a loop gain of 0 dB at 100 Hz fails} -body {
    bias_loop::figures [log dc_gain_db 0] run.log
} -returnCodes error -result {run.log: the loop gain at 100 Hz is 0 dB, so it has no unity-gain frequency to judge}

test figures-phase-inside {a phase of -9.99 and of 9.99 deg at 100 Hz is taken} -body {
    list [dict get [bias_loop::figures [log dc_phase_deg -9.99] run.log] dc_phase_deg] \
         [dict get [bias_loop::figures [log dc_phase_deg 9.99] run.log] dc_phase_deg]
} -result {-9.99 9.99}

test figures-phase-low {a phase of -10.01 deg at 100 Hz fails} -body {
    bias_loop::figures [log dc_phase_deg -10.01] run.log
} -returnCodes error -result {run.log: the loop's phase at 100 Hz is -10.01 deg, so the loop is not negative feedback there}

test figures-phase-high {a phase of 10.01 deg at 100 Hz fails} -body {
    bias_loop::figures [log dc_phase_deg 10.01] run.log
} -returnCodes error -result {run.log: the loop's phase at 100 Hz is 10.01 deg, so the loop is not negative feedback there}

test figures-positive-feedback {a loop of positive feedback, 180 deg at 100 Hz, fails} -body {
    bias_loop::figures [log dc_phase_deg 180] run.log
} -returnCodes error -result {run.log: the loop's phase at 100 Hz is 180 deg, so the loop is not negative feedback there}

test figures-missing {a log without the phase margin fails} -body {
    bias_loop::figures [log pm_deg] run.log
} -returnCodes error -result {run.log: 0 lines pm_deg where one is expected}

test figures-garbled {a phase margin that is no number fails} -body {
    bias_loop::figures [log pm_deg nan] run.log
} -returnCodes error -result {run.log: pm_deg 'nan' is no finite number}

test figures-twice {a log with the phase margin twice fails} -body {
    bias_loop::figures "[log]pm_deg = 70\n" run.log
} -returnCodes error -result {run.log: 2 lines pm_deg where one is expected}

# ---------------------------------------------------------------- command

# Runs the bench as signoff runs a command bench; ENV adds or replaces variables. Returns
# {exit-status output}.
proc bench {name netlist {env {}}} {
    set dir [file join $::work $name]
    file delete -force $dir
    file mkdir $dir
    set header [file join $::work $name-header.spice]
    tables::write_file $header "* toy header of bias_loop.test\n.param vdd=1.2\n"
    set vars [dict merge [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
                              SIGNOFF_DIR $dir SIGNOFF_CORNER toy] $env]
    set command [list env]
    dict for {key value} $vars { lappend command $key=$value }
    set status 0
    if {[catch {exec {*}$command [info nameofexecutable] benches/bias_loop.tcl 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status [string map [list $dir RUN] $out]]
}

proc printed {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set values $name $value }
    return $values
}

# The toy's loop gain by hand: T = 1000 / ((1 + j f / 1 kHz) (1 + j f / 1 MHz)). Its unity-gain
# frequency by bisection on |T| and its phase margin 180 - atan(f / 1 kHz) - atan(f / 1 MHz).
proc toy_magnitude {f} {
    return [expr {1000.0 / (hypot(1, $f / 1e3) * hypot(1, $f / 1e6))}]
}
set low 1e4
set high 1e7
for {set k 0} {$k < 100} {incr k} {
    set mid [expr {sqrt($low * $high)}]
    if {[toy_magnitude $mid] > 1} { set low $mid } else { set high $mid }
}
set toy_ugf $low
set toy_pm [expr {180 - 180 / acos(-1) * (atan($toy_ugf / 1e3) + atan($toy_ugf / 1e6))}]
set toy_dc [expr {20 * log10([toy_magnitude 100])}]
set toy_phase [expr {-180 / acos(-1) * (atan(100 / 1e3) + atan(100 / 1e6))}]

set toy [bench toy [file join $cases toy_cells.spice]]
set toy_figures [printed [lindex $toy 1]]

test toy-hand {the toy's hand figures: 786 kHz and 51.9 deg, 60 dB and -5.7 deg at 100 Hz} -body {
    format "%.0f %.1f %.1f %.1f" [expr {$toy_ugf / 1e3}] $toy_pm $toy_dc $toy_phase
} -result {786 51.9 60.0 -5.7}

test toy-runs {the bench runs on the toy and prints its four figures} -body {
    list [lindex $toy 0] [lsort [dict keys $toy_figures]]
} -result {0 {dc_gain_db dc_phase_deg pm_deg ugf_hz}}

test toy-phase-margin {the toy's phase margin within 0.3 deg of the hand figure} -body {
    expr {abs([dict get $toy_figures pm_deg] - $toy_pm) <= 0.3}
} -result 1

test toy-unity-gain {the toy's unity-gain frequency within 1 % of the hand figure} -body {
    expr {abs([dict get $toy_figures ugf_hz] / $toy_ugf - 1) <= 0.01}
} -result 1

test toy-low-frequency {the toy's gain within 0.05 dB and phase within 0.1 deg of the hand figures at 100 Hz} -body {
    list [expr {abs([dict get $toy_figures dc_gain_db] - $toy_dc) <= 0.05}] \
         [expr {abs([dict get $toy_figures dc_phase_deg] - $toy_phase) <= 0.1}]
} -result {1 1}

test toy-sense {the toy with its transconductance reversed, a loop of positive feedback, fails} -body {
    set path [file join $work reversed.spice]
    tables::write_file $path [string map {"G6   d6  vss  g6  vss  1m" "G6   vss  d6  g6  vss  1m"} \
                                  [read_text [file join $cases toy_cells.spice]]]
    set result [bench reversed $path]
    list [lindex $result 0] [regexp {not negative feedback} [lindex $result 1]]
} -result {1 1}

test toy-no-netlist {a missing netlist fails} -body {
    lindex [bench missing [file join $work none.spice]] 0
} -result 1

test toy-no-dir {an unset SIGNOFF_DIR fails} -body {
    bench nodir [file join $cases toy_cells.spice] {SIGNOFF_DIR {}}
} -result {1 {bias_loop: SIGNOFF_DIR is not set}}

cleanupTests
