# ------------------------------------------------------------------------------
# bias.test    bias cell sizing against hand figures and ngspice
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/readout.tcl
source tcl/xschem.tcl
source tcl/tables.tcl
equations::tables build/tables
set work [file join $root build test-bias]
file delete -force $work
file mkdir $work

# the sized design with its bias cell, as the size command writes it
set design_file build/sizing/sizes.tcl
source $design_file
set cell [dict get $sizing bias]
set core [dict get $cell core]

set tt27 [equations::corner tt_27 tt 27 1.2]

# ---------------------------------------------------------------- helpers

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

proc sign {value} {
    expr {($value > 0) - ($value < 0)}
}

# values of the lines 'name = value' of a log or a bench's output, by name
proc printed {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] { dict set values $name $value }
    return $values
}

# one figure of a run's printed values; a missing run or figure is an error
proc figure {values name key} {
    if {![dict exists $values $key]} { error "$name printed no $key" }
    set value [dict get $values $key]
    if {![tables::finite $value]} { error "$name: $key '$value' is no number" }
    return $value
}

# the tt corner at another temperature
proc tt_at {temp} {
    equations::corner tt_[string map {- m} $temp] tt $temp 1.2
}

# device instances of a schematic, those of the kit's symbols
proc devices_of {path} {
    set names {}
    dict for {name record} [xschem::instances $path] {
        if {[string match sky130_fd_pr/* [lindex $record 0]]} { lappend names $name }
    }
    return [lsort $names]
}

# names of A that B lacks
proc lacking {a b} {
    lmap name $a { if {$name in $b} { continue } { set name } }
}

# ---------------------------------------------------------------- sized schematic and netlist

# The committed schematic is netlisted when it carries the design's sizes; otherwise a sized
# copy is written as tcl/sizer.tcl does, from a fresh drawing and xschem's setprop.
set sizes     [bias::schematic_sizes $cell]
set drawn     [file join $work drawn]
set committed design/readout/readout_bias.sch
set netlist_code [catch {
    set res [dict get $sizing main res]
    exec tclsh design/readout/draw.tcl --parallel [dict get $res parallel] --res-width [dict get $res width] \
        --ptat-series [dict get $core r1 series] --vgs-series [dict get $core r6 series] --out $drawn 2>@1

    set carried 1
    set changes {}
    dict for {instance values} $sizes {
        dict for {key value} $values {
            if {$key eq "model"} { continue }
            lappend changes $instance $key $value
            if {[catch {xschem::property $committed $instance $key} back] || $back ne $value} { set carried 0 }
        }
    }
    if {$carried} {
        set schematic $committed
    } else {
        set schematic [file join $work readout_bias.sch]
        xschem::write [file join $drawn readout_bias.sch] $changes $schematic
        file copy -force [file join $drawn readout_bias.sym] [file join $work readout_bias.sym]
    }
    puts "figure: bias-netlist of $schematic"
    xschem::netlist $schematic [file join $work netlist]
} netlist]

# ---------------------------------------------------------------- equation against the bench

# the bench at tt as signoff runs it
set header [file join $work tt_27.spice]
tables::write_file $header "* tt_27 of bias.test\n[decks::section tt typical typical]\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
set bench_dir [file join $work bench_tt]
file mkdir $bench_dir
set bench_code [catch {
    if {$netlist_code} { error "no netlist: $netlist" }
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$bench_dir SIGNOFF_CORNER=tt_27 \
        [info nameofexecutable] [file join $root benches bias_drift.tcl] 2>@1
} bench_out]
set bench [expr {$bench_code ? [dict create] : [printed $bench_out]}]

# summed current (uA) of the equation and of the bench, KIND drift or raw
proc isum_pair {kind temp} {
    global core bench bench_code bench_out
    if {$bench_code} { error "benches/bias_drift.tcl failed: $bench_out" }
    set eq [expr {1e6 * [dict get [bias::core_currents $core [tt_at $temp] [expr {$kind eq "drift"}]] sum]}]
    set sim [figure $bench bias_drift isum_${kind}_[string map {- m} $temp]_ua]
    return [list $eq $sim]
}

foreach {kind what} {drift {with the resistor's drift restored} raw {as the kit simulates it}} {
    foreach temp {-40 27 85} {
        set name bias-$kind-eq-[string map {- m} $temp]
        test $name "summed current at tt $temp C $what within 5 % of the bench" -body {
            lassign [isum_pair $kind $temp] eq sim
            set text [format "%.4f/%.4f uA" $eq $sim]
            puts "figure: $name $text"
            list [within $eq $sim 0.05] $text
        } -match glob -result {1 *}
    }

    test bias-$kind-slope "the sign of I(85) - I(-40) $what is the bench's" -body {
        lassign [isum_pair $kind 85] eq_high sim_high
        lassign [isum_pair $kind -40] eq_low sim_low
        set eq  [expr {$eq_high - $eq_low}]
        set sim [expr {$sim_high - $sim_low}]
        set text [format "%+.4f/%+.4f uA" $eq $sim]
        puts "figure: bias-$kind-slope $text"
        list [expr {[sign $eq] == [sign $sim] && [sign $sim] != 0}] $text
    } -match glob -result {1 *}
}

# ---------------------------------------------------------------- cheapest

# rows {error current choice}
test cheapest-least-ab {the least current among rows within the bound} -body {
    bias::cheapest {{0.01 2e-6 a} {0.02 1e-6 b}} 0.03
} -result b

test cheapest-least-ba {the same rows in the other order} -body {
    bias::cheapest {{0.02 1e-6 b} {0.01 2e-6 a}} 0.03
} -result b

test cheapest-on-bound {a row on the bound is within it} -body {
    bias::cheapest {{0.0 2e-6 a} {0.03 1e-6 b}} 0.03
} -result b

test cheapest-past-bound {a row just past the bound is passed over} -body {
    bias::cheapest {{0.0 2e-6 a} {0.030001 1e-6 b}} 0.03
} -result a

test cheapest-none-within-ab {none within the bound: the least-error row} -body {
    bias::cheapest {{0.05 1e-6 a} {0.04 2e-6 b}} 0.03
} -result b

test cheapest-none-within-ba {none within the bound, the other order} -body {
    bias::cheapest {{0.04 2e-6 b} {0.05 1e-6 a}} 0.03
} -result b

test cheapest-tie {equal currents keep the first} -body {
    list [bias::cheapest {{0.01 1e-6 a} {0.0 1e-6 b}} 0.03] [bias::cheapest {{0.0 1e-6 b} {0.01 1e-6 a}} 0.03]
} -result {a b}

test cheapest-empty {no rows are refused} -body {
    bias::cheapest {} 0.03
} -returnCodes error -result {bias: no choice fits}

test cheapest-garbled {a row whose error is no number is refused} -body {
    bias::cheapest {{0.01 1e-6 a} {x 2e-6 b}} 0.03
} -returnCodes error -match glob -result {*is no number*}

test cheapest-nan-current {a row whose current is NaN is refused, first or last} -body {
    list [catch {bias::cheapest {{0.01 NaN b} {0.0 1e-6 a}} 0.03}] \
         [catch {bias::cheapest {{0.0 1e-6 a} {0.01 NaN b}} 0.03}]
} -result {1 1}

# ---------------------------------------------------------------- best

test best-least-ab {the least error of two choices} -body {
    bias::best {3 1} { expr {$choice * 0.5} }
} -result {0.5 1}

test best-least-ba {the same choices in the other order} -body {
    bias::best {1 3} { expr {$choice * 0.5} }
} -result {0.5 1}

test best-tie {ties keep the first} -body {
    list [bias::best {a b} { expr {0.5} }] [bias::best {b a} { expr {0.5} }]
} -result {{0.5 a} {0.5 b}}

test best-tie-limit {an error 1e-13 less ties, one 2e-12 less wins} -body {
    list [lindex [bias::best {a b} { expr {$choice eq "a" ? 0.5 : 0.5 - 1e-13} }] 1] \
         [lindex [bias::best {a b} { expr {$choice eq "a" ? 0.5 : 0.5 - 2e-12} }] 1]
} -result {a b}

test best-skip {a choice whose script errors is skipped} -body {
    bias::best {1 2 3} { if {$choice == 1} { error "no fit" }; expr {$choice} }
} -result {2 2}

test best-caller {the script sees the caller's variables through upvar} -body {
    set offset 2.5
    bias::best {1 2 3} { upvar 1 offset offset; expr {abs($choice - $offset)} }
} -result {0.5 2}

test best-garbled {an error that is no number is refused, first or last} -body {
    list [catch {bias::best {a b} { expr {$choice eq "a" ? "x" : 0.5} }}] \
         [catch {bias::best {b a} { expr {$choice eq "a" ? "x" : 0.5} }}]
} -result {1 1}

test best-none {every choice failing is an error} -body {
    bias::best {1 2 3} { error "no fit" }
} -returnCodes error -result {bias: no choice of 3 fits}

test best-empty {no choices is an error} -body {
    bias::best {} { expr {0} }
} -returnCodes error -result {bias: no choice of 0 fits}

# ---------------------------------------------------------------- feeder counts

# round(10.5) is 11, and no count falls under 2
test level-counts {a follower's feeder counts for 14, 3 and 1 replica fingers} -body {
    list [bias::level_counts 14] [bias::level_counts 3] [bias::level_counts 1]
} -result {{7 11 14 21 28} {2 3 5 6} 2}

# 12 uA in one finger of 10 um is 1.2 uA/um, so 1.5 um carries 1.8 uA, 6 units of 0.3 uA:
# from 6 / 3 = 2 to 6 * 4 / 3 = 8
test feeders-density {feeder counts of a replica of one finger at 1.2 uA/um and a unit of 0.3 uA} -body {
    bias::feeders_for {dev {device nfet_01v8_lvt l 2 w 10 nf 1} current 12e-6} 1 0.3e-6
} -result {2 3 4 5 6 7 8}

# three fingers of 1.5 um at 0.1 uA/um carry 0.45 uA, 1.5 units: from 1 (floor 0.5 is 0) to 2
test feeders-least {the counts never start under 1} -body {
    bias::feeders_for {dev {device pfet_01v8_lvt l 2 w 10 nf 4} current 4e-6} 3 0.3e-6
} -result {1 2}

test feeders-missing {a target without its device is refused} -body {
    bias::feeders_for {current 12e-6} 1 0.3e-6
} -returnCodes error -result {key "dev" not known in dictionary}

# ---------------------------------------------------------------- resistor chains

# 0.1 V over a chain of 0p35 segments at tt_27
proc toy_current {res} {
    expr {0.1 / [equations::resistance $::tt27 $res]}
}
set longest  [toy_current {width 0p35 length 20 series 16 parallel 1}]
set shortest [toy_current {width 0p35 length 5 series 1 parallel 1}]

test resistor-past-longest {a target under what 16 segments of 20 um carry is refused} -body {
    bias::resistor_for toy [expr {$longest * 0.999}] toy_current
} -returnCodes error -result {bias: toy needs more than 16 segments}

test resistor-at-longest {a target just over it takes 16 segments under 20 um} -body {
    set target [expr {$longest * 1.001}]
    set res [bias::resistor_for toy $target toy_current]
    list [dict get $res series] [expr {[dict get $res length] < 20}] [within [toy_current $res] $target 0.005]
} -result {16 1 1}

test resistor-past-shortest {a target over what one segment of 5 um carries is refused} -body {
    bias::resistor_for toy [expr {$shortest * 1.001}] toy_current
} -returnCodes error -result "bias: toy cannot carry [format %.3g [expr {$shortest * 1.001}]] A on 0p35 segments"

test resistor-at-shortest {a target just under it takes one segment over 5 um} -body {
    set target [expr {$shortest * 0.999}]
    set res [bias::resistor_for toy $target toy_current]
    list [dict get $res series] [expr {[dict get $res length] > 5}] [within [toy_current $res] $target 0.005]
} -result {1 1 1}

test resistor-garbled {a loop current that is no number is refused} -body {
    bias::resistor_for toy 1e-6 {apply {{res} { return x }}}
} -returnCodes error -match glob -result *

# NaN compares false both ways, so it must be caught before the comparisons
test resistor-nan {a loop current of NaN is refused} -body {
    bias::resistor_for toy 1e-6 {apply {{res} { return NaN }}}
} -returnCodes error -match glob -result *

# The chain that resistor_for gives the PTAT loop, put back into equations::ptat
test resistor-ptat {R1 for the core's PTAT current carries it within 0.5 % in equations::ptat} -body {
    set command [list apply {{core corner res} {
        dict set core r1 $res
        dict get [equations::ptat [bias::ptat_cell $core] $corner] current
    }} $core $tt27]
    set res [bias::resistor_for PTAT [dict get $core iptat] $command]
    set got [dict get [equations::ptat [bias::ptat_cell [dict replace $core r1 $res]] $tt27] current]
    set text [format "%s, %.4f/%.4f uA" $res [expr {$got * 1e6}] [expr {[dict get $core iptat] * 1e6}]]
    puts "figure: resistor-ptat $text"
    list [within $got [dict get $core iptat] 0.005] $text
} -match glob -result {1 *}

test resistor-vgs {R6 for the core's VGS/R current carries it within 0.5 % in equations::vgs_r} -body {
    set command [list apply {{core corner res} {
        dict set core r6 $res
        dict get [equations::vgs_r [bias::vgs_cell $core] $corner] current
    }} $core $tt27]
    set res [bias::resistor_for VGS/R [dict get $core ivgs] $command]
    set got [dict get [equations::vgs_r [bias::vgs_cell [dict replace $core r6 $res]] $tt27] current]
    set text [format "%s, %.4f/%.4f uA" $res [expr {$got * 1e6}] [expr {[dict get $core ivgs] * 1e6}]]
    puts "figure: resistor-vgs $text"
    list [within $got [dict get $core ivgs] 0.005] $text
} -match glob -result {1 *}

# ---------------------------------------------------------------- VGS/R mirror split

test split-sum {the sized core's mirror: MP7 and MPS2 take split fingers, MP6 one} -body {
    list [dict get $core split] [dict get $core sum nv] [dict get $core sum kv] [dict get $core sum n6]
} -result {4 4 4 1}

test split-sizes {MP6 one finger, MP7 and MPS2 four, MSP2 four times MP7's, M6 eight} -body {
    lmap name {MP6 MP7 MPS2 MSP2 M6} { dict get $sizes $name nf }
} -result {1 4 4 16 8}

foreach {case split} {zero 0 negative -1 fraction 2.5 text x} {
    test split-refused-$case "a split of $split is refused" -body {
        bias::size_core [dict replace $core split $split] $tt27
    } -returnCodes error -result "bias: the core's split '$split' is no whole number of fingers"
}

test split-no-n6 {a sum without MP6's fingers is refused, not taken as MP7's} -body {
    bias::core_currents [dict replace $core sum [dict remove [dict get $core sum] n6]] $tt27
} -returnCodes error -result {key "n6" not known in dictionary}

# M6 of 32 fingers with MP6 as wide as MP7 runs at the same current density as M6 of 8
# fingers with a quarter of MP7's width, so both loops carry the same current through R6.
test split-same-current {the split core's R6 current within 1 % of an unsplit core with four times M6's fingers, and M6's share a quarter of it within 3 %} -body {
    set whole [dict replace $core split 1 sum [dict replace [dict get $core sum] nv 1 kv 1 n6 1] \
                   vgs [dict replace [dict get $core vgs] a6 32]]
    set a [bias::core_currents $core $tt27]
    set b [bias::core_currents $whole $tt27]
    set text [format "%.4f/%.4f uA, m6 %.4f/%.4f" [expr {[dict get $a vgs] * 1e6}] [expr {[dict get $b vgs] * 1e6}] \
                  [dict get $a m6] [dict get $b m6]]
    puts "figure: split-same-current $text"
    list [within [dict get $a vgs] [dict get $b vgs] 0.01] [within [dict get $a m6] [expr {[dict get $b m6] / 4}] 0.03] $text
} -match glob -result {1 1 *}

# ---------------------------------------------------------------- current from vdd

# The cell alone at tt_27 as ngspice's op gives it, against the sizer's supply figure. The
# start-up natives' 37 nA, which the figure leaves out, is 0.2 % of it.
set supply_deck "* readout_bias current from vdd at tt_27 (tests/bias.test)\n"
append supply_deck "[decks::section tt typical typical]\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
append supply_deck ".include \"[expr {$netlist_code ? "" : $netlist}]\"\n"
append supply_deck "vdd vdd 0 1.2\nxbias vdd 0 bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas readout_bias\n"
append supply_deck ".control\nop\nlet supply_ua = -1e6 * i(vdd)\nprint supply_ua\necho \"tables deck done\"\n.endc\n.end\n"
set supply_code [catch {
    if {$netlist_code} { error "no netlist: $netlist" }
    printed [tables::ngspice [file join $work supply] $supply_deck]
} supply_run]

test supply-tt {the sizer's current from vdd at tt_27 within 3 % of the cell's op run} -body {
    if {$supply_code} { error "the supply run failed: $supply_run" }
    set eq [expr {[dict get [bias::predict $sizing $tt27] supply] * 1e6}]
    set sim [figure $supply_run supply supply_ua]
    set text [format "%.3f/%.3f uA" $eq $sim]
    puts "figure: supply-tt $text"
    list [within $eq $sim 0.03] $text
} -match glob -result {1 *}

# ---------------------------------------------------------------- schematic sizes

test schematic-drawn {every device of the drawing for the design gets a size, and no size names another} -body {
    set devices [devices_of [file join $drawn readout_bias.sch]]
    set named [lsort [dict keys $sizes]]
    list [llength $devices] [lacking $devices $named] [lacking $named $devices]
} -result [list [llength [dict keys $sizes]] {} {}]

test schematic-committed {the committed drawing has exactly the devices that get a size} -body {
    set devices [devices_of $committed]
    set named [lsort [dict keys $sizes]]
    list [lacking $devices $named] [lacking $named $devices]
} -result {{} {}}

test schematic-chain {a chain of one more segment names a resistor the drawing lacks} -body {
    set longer [dict replace $cell core [dict replace $core r6 [dict replace [dict get $core r6] \
        series [expr {[dict get $core r6 series] + 1}]]]]
    lacking [lsort [dict keys [bias::schematic_sizes $longer]]] [devices_of [file join $drawn readout_bias.sch]]
} -result R6[string index abcdefghijklmnop [dict get $core r6 series]]

test schematic-parallel-r1 {an R1 of two segments in parallel is refused} -body {
    bias::schematic_sizes [dict replace $cell core [dict replace $core r1 [dict replace [dict get $core r1] parallel 2]]]
} -returnCodes error -result {bias: the schematic draws R1 in series only}

test schematic-parallel-r6 {an R6 of two segments in parallel is refused} -body {
    bias::schematic_sizes [dict replace $cell core [dict replace $core r6 [dict replace [dict get $core r6] parallel 2]]]
} -returnCodes error -result {bias: the schematic draws R6 in series only}

test schematic-segment {each segment carries the chain's length and kit width} -body {
    list [dict get $sizes R1a] [dict get $sizes R6a]
} -result [list [list L [readout::number [dict get $core r1 length]] model res_xhigh_po_0p35] \
                [list L [readout::number [dict get $core r6 length]] model res_xhigh_po_0p35]]

# ---------------------------------------------------------------- one device against ngspice

# Current lines: the line drives the gate of a device whose source is on its rail. Cascode
# lines: the device carries its current from a source node that a current source feeds, with
# its drain held VDS from that node. Points lie between the tables' grid points.
set nfet {device nfet_01v8_lvt l 2 w 10 nf 1}
set pfet {device pfet_01v8_lvt l 2 w 10 nf 1}
set driven_n [dict create dev $nfet current 1e-6 vds 0.37 vsb 0.07]
set driven_p [dict create dev $pfet current 1e-6 vds 0.37 vsb 0.07]
set held_n   [dict create dev $nfet current 2e-6 vds 0.33 vsb 0 held 0.25]
set held_p   [dict create dev $pfet current 2e-6 vds 0.33 vsb 0 held 0.95]
set line_driven_n 0.553
set line_driven_p 0.617
set line_held_n   0.754
set line_held_p   0.447

set deck "* one nfet_01v8_lvt and one pfet_01v8_lvt of L 2 W 10 driven and held (tests/bias.test)\n"
append deck "[decks::section tt typical typical]\n.option seed=1\n.temp 27\nvdd vdd 0 1.2\n"
append deck "vgn gn 0 $line_driven_n\nvdn dn 0 0.37\nvbn bn 0 -0.07\n"
append deck "xmn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt l=2 w=10 nf=1\n"
append deck "vgp gp 0 $line_driven_p\nvdp dp 0 [expr {1.2 - 0.37}]\nvbp bp 0 [expr {1.2 + 0.07}]\n"
append deck "xmp dp gp vdd bp sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=1\n"
append deck "vgh gh 0 $line_held_n\nbdh dh 0 v=v(sh)+0.33\nish sh 0 2e-6\n"
append deck "xmh dh gh sh 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=10 nf=1\n"
append deck "vgq gq 0 $line_held_p\nbdq dq 0 v=v(sq)-0.33\nisq vdd sq 2e-6\n"
append deck "xmq dq gq sq vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=1\n"
append deck ".control\nop\n"
append deck "let driven_n = abs(@m.xmn.msky130_fd_pr__nfet_01v8_lvt\[id\])\n"
append deck "let driven_p = abs(@m.xmp.msky130_fd_pr__pfet_01v8_lvt\[id\])\n"
append deck "let held_n = v(sh)\nlet held_p = v(sq)\nprint driven_n driven_p held_n held_p\n"
append deck "echo \"tables deck done\"\n.endc\n.end\n"
set point_code [catch {printed [tables::ngspice [file join $work point] $deck]} point]

proc point_figure {key} {
    global point_code point
    if {$point_code} { error "the one-device run failed: $point" }
    figure $point point $key
}

test driven-nfet {an nfet's current on its line within 2 % of ngspice} -body {
    set eq [bias::driven $driven_n $line_driven_n $tt27]
    set sim [point_figure driven_n]
    set text [format "%.4f/%.4f uA" [expr {$eq * 1e6}] [expr {$sim * 1e6}]]
    puts "figure: driven-nfet $text"
    list [within $eq $sim 0.02] $text
} -match glob -result {1 *}

test driven-pfet {a pfet's current on its line, VSG vdd less the line, within 2 % of ngspice} -body {
    set eq [bias::driven $driven_p $line_driven_p $tt27]
    set sim [point_figure driven_p]
    set text [format "%.4f/%.4f uA" [expr {$eq * 1e6}] [expr {$sim * 1e6}]]
    puts "figure: driven-pfet $text"
    list [within $eq $sim 0.02] $text
} -match glob -result {1 *}

# 2 mV is the sizer's own bound on a held node (bias::fit_cascode)
test held-nfet {an nfet cascode's source node on its line within 2 mV of ngspice} -body {
    set eq [bias::held $held_n $line_held_n $tt27]
    set sim [point_figure held_n]
    set text [format "%.4f/%.4f V" $eq $sim]
    puts "figure: held-nfet $text"
    list [expr {abs($eq - $sim) <= 0.002}] $text
} -match glob -result {1 *}

test held-pfet {a pfet cascode's source node on its line within 2 mV of ngspice} -body {
    set eq [bias::held $held_p $line_held_p $tt27]
    set sim [point_figure held_p]
    set text [format "%.4f/%.4f V" $eq $sim]
    puts "figure: held-pfet $text"
    list [expr {abs($eq - $sim) <= 0.002}] $text
} -match glob -result {1 *}

test driven-missing {a target without its VDS is refused} -body {
    bias::driven [dict remove $driven_n vds] $line_driven_n $tt27
} -returnCodes error -result {key "vds" not known in dictionary}

test driven-nokit {a device the tables lack is refused} -body {
    bias::driven [dict replace $driven_n dev [dict replace $nfet device nokit]] $line_driven_n $tt27
} -returnCodes error -match glob -result {*nokit*}

# ---------------------------------------------------------------- resistor drift

# 1 + tc1 dT + tc2 dT^2 from tnom 25 C with tc1 -2.47e-3 and tc2 2.7e-6: 1 - 0.1482 + 0.00972
test drift-85 {the body's drift at tt 85 C} -body {
    format %.6f [equations::drift [tt_at 85]]
} -result 0.861520

test drift-m40 {the body's drift at tt -40 C, 1 + 0.16055 + 0.0114075} -body {
    expr {abs([equations::drift [tt_at -40]] - 1.1719575) < 1e-9}
} -result 1

test drift-resistance {a resistance with the drift restored is the kit's times the drift} -body {
    set res [dict get $core r1]
    set corner [tt_at 85]
    expr {abs([equations::resistance [dict replace $corner drift 1] $res]
              / [equations::resistance $corner $res] - 0.86152) < 1e-5}
} -result 1

test drift-nokit {an unknown process is refused} -body {
    equations::drift {name nokit_85 process nokit temp 85 vdd 1.2}
} -returnCodes error -result {unknown process 'nokit'}


# ---------------------------------------------------------------- planted fault

# MNAT's fingers in a netlist of readout_bias
proc native_fingers {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^XMNAT .* nf=(\d+)} $text -> nf]} { error "$path holds no XMNAT" }
    return $nf
}

test fault-native-netlist {native_bias_moved, applied to a copy of the design folder, reaches the netlist of readout_bias as four times MNAT's fingers} -body {
    set copy [file join $work fault]
    file mkdir $copy
    file copy -force design $copy
    exec patch -p1 --batch -d $copy -i [file join $root tests faults native_bias_moved.patch]
    set plain [xschem::netlist design/readout/readout_bias.sch [file join $work fault_plain]]
    set moved [xschem::netlist [file join $copy design readout readout_bias.sch] [file join $work fault_moved]]
    list [native_fingers $plain] [native_fingers $moved]
} -result [list [dict get $cell devices MNAT nf] [expr {4 * [dict get $cell devices MNAT nf]}]]

cleanupTests
