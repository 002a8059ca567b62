# ------------------------------------------------------------------------------
# sizer.test    sizing procedure and its command line
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/readout.tcl
equations::tables build/tables
set cases tests/cases/sizer
set work [file join $root build test-sizer]
file delete -force $work
file mkdir $work
source design/readout/paper.tcl

# ---------------------------------------------------------------- helpers

# {exit-code output} of one run of the command line
proc sizer_run {args} {
    set rc [catch {exec tclsh tcl/sizer.tcl {*}$args 2>@1} out]
    return [list [expr {$rc ? 1 : 0}] $out]
}

# a copy of a design with one value at PATH changed
proc moved {design path value} {
    dict set design {*}$path $value
    return $design
}

# the seed with less and more branch current, and with a smaller and a larger mirror
set lean   [moved $paper {main ibranch} 9.5e-6]
set rich   [moved $paper {main ibranch} 11e-6]
set small  [moved $paper {main mirror nf} 2]
set large  [moved $paper {main mirror nf} 4]

# figures of one corner that meet everything, for the judging cases
set sound [dict create gain_db 80 gain_low_db 85 gbw 30e6 pm 70 noise_floor 20e-9 current 120e-6 \
               offset_3sigma 5e-3 least {pair1 0.02 0.78} loop_boosters {}]
set rows [dict create dc_gain {60 {}} gbw {20 {}} phase_margin {60 {}} input_noise {{} 25} \
              supply_current {{} 150} offset {-6 6}]
set targets [readout::targets $rows]

# ---------------------------------------------------------------- objective

test pick-current-order {the candidate of less current is picked whichever comes first, though its area is larger} -body {
    set bigger [moved $lean {main fold nf} 32]
    list [expr {[readout::pick [list $bigger $rich]] eq $bigger}] [expr {[readout::pick [list $rich $bigger]] eq $bigger}]
} -result {1 1}

test pick-area-order {of two candidates of the same current the one of less area is picked, in both orders} -body {
    list [expr {[readout::pick [list $small $large]] eq $small}] [expr {[readout::pick [list $large $small]] eq $small}]
} -result {1 1}

test ordered-both-orders {candidates come out by current, then area, from either order of three} -body {
    set want [list $small $large $rich]
    list [expr {[readout::ordered [list $rich $large $small]] eq $want}] \
         [expr {[readout::ordered [list $small $rich $large]] eq $want}]
} -result {1 1}

test pick-none {an empty list of candidates is refused} -body {
    readout::pick {}
} -returnCodes error -result {no candidate to pick from}

test current-hand {the seed's supply current is 2 (20 + 10.5) + 2 (6.25 + 3.125) twice + 15 uA, 113.5 uA} -body {
    format %.4f [expr {[readout::current $paper] * 1e6}]
} -result 113.5000

# ---------------------------------------------------------------- judging

test targets-margin {each target lies 10 % past its bound: gain 66 dB, GBW 22 MHz, noise 22.5 nV/rtHz, offset 5.4 mV} -body {
    lmap entry $targets { format "%s %.4g" [lindex $entry 1] [lindex $entry 5] }
} -result {{gain_db 66} {gain_low_db 66} {gbw 22} {pm 66} {noise_floor 22.5} {current 135} {offset_3sigma 5.4}}

test noise-1-percent-short {noise 1 % past its target is refused, and 0.1 % inside it is kept} -body {
    set short [readout::shortfalls [dict replace $sound noise_floor [expr {22.5e-9 * 1.01}]] $targets]
    set inside [readout::shortfalls [dict replace $sound noise_floor [expr {22.5e-9 * 0.999}]] $targets]
    list [lindex $short 0 0] [llength $inside]
} -result {input_noise 0}

test gbw-1-percent-short {GBW 1 % under its target is refused, and 0.1 % over it is kept} -body {
    set short [readout::shortfalls [dict replace $sound gbw [expr {22e6 * 0.99}]] $targets]
    set inside [readout::shortfalls [dict replace $sound gbw [expr {22e6 * 1.001}]] $targets]
    list [lindex $short 0 0] [llength $inside]
} -result {gbw 0}

test slack-short {a device 1 mV under the saturation margin is a shortfall named by the device} -body {
    lindex [readout::shortfalls [dict replace $sound least {fold2 -0.001 0.83}] $targets] 0 1
} -result fold2

test booster-gain-short {a booster of gain 29 is a shortfall, one of 31 is not} -body {
    set low  [dict create boost_p [dict create a0 29.0 flag ""]]
    set high [dict create boost_p [dict create a0 31.0 flag ""]]
    list [llength [readout::shortfalls [dict replace $sound loop_boosters $low] $targets]] \
         [llength [readout::shortfalls [dict replace $sound loop_boosters $high] $targets]]
} -result {1 0}

test figure-missing {figures without a row's figure are refused} -body {
    readout::shortfalls [dict remove $sound pm] $targets
} -returnCodes error -result {the figures hold no pm for row phase_margin}

test deficit-sum {the deficit is the sum of the shortfalls' shares, 100 for a corner that could not be placed} -body {
    list [readout::deficit {tt_27 {{gbw gbw 21 22 0.05} {slack fold2 -0.001 0 0.02}}}] \
         [readout::deficit {ss_85 {{error {no operating point}}}}]
} -result {0.07 100.0}

# ---------------------------------------------------------------- specification

test spec-one-corner {the one-corner case gives six binding rows, the stretch row apart} -body {
    set spec [readout::spec $cases/one_corner.toml]
    list [dict keys [dict get $spec rows]] [dict get $spec stretch] [llength [dict get $spec corners]]
} -result {{dc_gain gbw phase_margin input_noise supply_current offset} slew 1}

foreach {case message} {
    nokit.toml        {kit 'nokit', the tables hold sky130}
    no_name.toml      {a spec row has no name}
    bad_bound.toml    {row input_noise: max '"abc"' is no number}
    no_evaluator.toml {binding row settling has no evaluator}
    no_bound.toml     {row dc_gain has no bound}
} {
    test spec-[file rootname $case] "the specification $case is refused: $message" -body {
        readout::spec $cases/$case
    } -returnCodes error -match glob -result "*$message"
}

test spec-missing-row {a specification without the offset row is refused with the row named} -body {
    set text [read [set f [open $cases/one_corner.toml]]]
    close $f
    set cut [string first {name = "offset"} $text]
    set from [string last {[[spec]]} $text $cut]
    set to [string first {[[spec]]} $text $cut]
    set f [open [file join $work no_offset.toml] w]
    puts -nonewline $f "[string range $text 0 $from-1][string range $text $to end]"
    close $f
    readout::spec [file join $work no_offset.toml]
} -returnCodes error -match glob -result {the limits file has no row offset *}

test spec-missing {a missing specification file is refused} -body {
    readout::spec $cases/none.toml
} -returnCodes error -match glob -result {no specification file *}

# ---------------------------------------------------------------- search

test headroom-infeasible {a seed whose fold node leaves the folding sources 0.1 V stops with the device, the corner and\
        its VDS - VDSAT named} -body {
    readout::size [moved $paper {main vfold} 1.1] [readout::spec $cases/one_corner.toml]
} -returnCodes error -match glob -result {headroom: fold* at tt_27, out * V: VDS - VDSAT * mV, under the 50 mV margin}

# a search over a few points at tt_27: the least mirror that holds every row
test search-small {over two currents and three mirrors at tt_27 the search keeps 10.5 uA and picks the least mirror that
        meets every row} -setup {
    set saved [list $readout::currents $readout::groups $readout::first_corners]
    set readout::currents {ipair {20e-6} ibranch {10.5e-6 11e-6} parallel {3}}
    set readout::groups {main.mirror {l {1} nf {2 3 4}}}
    set readout::first_corners {tt_27}
} -body {
    set result [readout::size $paper [readout::spec $cases/one_corner.toml]]
    set design [dict get $result design]
    list [expr {[dict get $design main ibranch] == 10.5e-6}] [dict get $design main mirror nf] [dict get $result rounds] \
         [expr {[dict get $result count] > 0}]
} -cleanup {
    lassign $saved readout::currents readout::groups readout::first_corners
} -result {1 2 1 1}

# ---------------------------------------------------------------- report

source tcl/sizer.tcl
set one [readout::spec $cases/one_corner.toml]
set opt [dict create spec $cases/one_corner.toml design design/readout/paper.tcl]

# a nested list with its spacing and its numbers made canonical
proc canon {value} {
    if {[llength $value] <= 1} {
        return [expr {[string is double -strict $value] ? [format %.12g $value] : $value}]
    }
    return [lmap element $value { canon $element }]
}

test sizes-round-trip {the sizes file, read back, gives the design it was written from} -body {
    write_file [file join $work sizes.tcl] [sizes_text $paper $opt]
    source [file join $work sizes.tcl]
    expr {[canon $sizing] eq [canon $paper]}
} -result 1

test plant-faults {pair_w_half halves the pair's fingers, and degeneration_double doubles R1 + R2 within 0.1 %} -body {
    set tt27 [lindex [dict get $one corners] 0]
    set half [plant $paper pair_w_half]
    set double [plant $paper degeneration_double]
    list [dict get $half main pair nf] \
         [expr {abs([equations::degeneration [dict get $double main] $tt27] / [equations::degeneration [dict get $paper main] $tt27] - 2) < 1e-3}]
} -result {4 1}

test plant-odd {a pair of an odd finger count cannot be halved and is refused} -body {
    plant [moved $paper {main pair nf} 7] pair_w_half
} -returnCodes error -result {pair_w_half: the pair has an odd finger count 7}

test report-sections {the report of a sizing at tt_27 holds its six sections and a row for each planted fault} -body {
    set result [dict create design $paper figures [dict create tt_27 [equations::amplifier $paper [lindex [dict get $one corners] 0]]] \
                    rounds 1 count 1 log {{headroom: the seed fits at 1 corners}}]
    set text [size_report $paper $one $result $opt]
    list [regexp -all -line {^## [1-6]\. } $text] [regexp -all -line {^\| (pair_w_half|degeneration_double|native_bias_moved) \|} $text]
} -result {6 3}

# ---------------------------------------------------------------- command line

test command-missing-tables {a table folder without its tables stops the run with the missing table named} -body {
    file mkdir [file join $work empty]
    sizer_run size --tables [file join $work empty] --spec $cases/one_corner.toml --out [file join $work out]
} -match glob -result {1 {size: no table */empty/res_xhigh_po/tt.csv*}}

test command-nokit {the command line refuses the nokit specification} -body {
    sizer_run size --spec $cases/nokit.toml --out [file join $work out]
} -match glob -result {1 {size: *kit 'nokit', the tables hold sky130*}}

test command-bad-option {an unknown option is a usage error} -body {
    lindex [sizer_run size --colour red] 0
} -result 1

cleanupTests
