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
    set low  [dict create boost_p [dict create a0 29.0]]
    set high [dict create boost_p [dict create a0 31.0]]
    list [llength [readout::shortfalls [dict replace $sound loop_boosters $low] $targets]] \
         [llength [readout::shortfalls [dict replace $sound loop_boosters $high] $targets]]
} -result {1 0}

# the sound figures with the whole band: one crossing, 15 dB of gain margin, 70 deg in each local loop
set whole [dict merge $sound [dict create band {} crossings 1 gm_db 15.0 peak_db {} \
                                  local_pm {boost_p 70.0 boost_n 70.0} local_ugf {boost_p 50e6 boost_n 50e6}]]

test stability-sound {figures with one crossing, 15 dB of gain margin and 70 deg in each local loop are short of
        nothing} -body {
    readout::shortfalls $whole $targets
} -result {}

test crossings-short {two crossings of 1 are a shortfall; one is not} -body {
    list [lrange [lindex [readout::shortfalls [dict replace $whole crossings 2] $targets] 0] 0 2] \
         [llength [readout::shortfalls [dict replace $whole crossings 1] $targets]]
} -result {{stability crossings 2} 0}

test gain-margin-edges {a gain margin of 10.99 dB, under the 10 dB rule with its 10 % margin, is a shortfall, 11.01 dB
        is not} -body {
    list [lrange [lindex [readout::shortfalls [dict replace $whole gm_db 10.99] $targets] 0] 0 1] \
         [llength [readout::shortfalls [dict replace $whole gm_db 11.01] $targets]]
} -result {{stability gain_margin} 0}

test local-pm-edges {a local loop of 65.9 deg, under the 60 deg rule with its 10 % margin, is a shortfall named by its
        booster, whichever booster it is, and 66.1 deg is not} -body {
    list [lindex [readout::shortfalls [dict replace $whole local_pm {boost_p 65.9 boost_n 70.0}] $targets] 0 1] \
         [lindex [readout::shortfalls [dict replace $whole local_pm {boost_p 70.0 boost_n 65.9}] $targets] 0 1] \
         [llength [readout::shortfalls [dict replace $whole local_pm {boost_p 66.1 boost_n 66.1}] $targets]]
} -result {boost_p.local_pm boost_n.local_pm 0}

test stability-missing {whole-band figures without the local loops' margins are refused} -body {
    readout::shortfalls [dict remove $whole local_pm] $targets
} -returnCodes error -result {the whole-band figures hold no local_pm}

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

# a copy of the locked limits file in the work folder, its text FROM replaced by TO, and the
# file ended right after TO when CUT is 1
proc limits_copy {name from to {cut 0}} {
    set f [open signoff/readout.limits.toml]
    set text [read $f]
    close $f
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text $at+1] >= 0} { error "'$from' is not once in the limits file" }
    set end [expr {$cut ? [string length $text] : $at + [string length $from]}]
    set path [file join $::work $name.toml]
    set f [open $path w]
    puts -nonewline $f "[string range $text 0 $at-1]$to[string range $text $end end]"
    close $f
    return $path
}

test spec-locked {the locked limits file gives six binding rows, three stretch rows and 11 corners} -body {
    set locked_spec [readout::spec signoff/readout.limits.toml]
    list [dict keys [dict get $locked_spec rows]] [dict get $locked_spec stretch] [llength [dict get $locked_spec corners]]
} -result {{dc_gain gbw phase_margin input_noise supply_current offset} {psrr slew area} 11}

test spec-cut-string {the limits file cut inside the string of the slew row's unit is refused with the string named} -body {
    readout::spec [limits_copy cut_unit {unit = "V/us"} {unit = "V/} 1]
} -returnCodes error \
    -result "[file join $work cut_unit.toml]:147: unterminated string in the value of unit (the file ends inside this line)"

test spec-cut-value {the limits file cut inside the slew row's min = 10 is refused as cut} -body {
    readout::spec [limits_copy cut_min "min = 10\n" {min = 1} 1]
} -returnCodes error -result "[file join $work cut_min.toml]:146: the file ends inside line 146, the value of min is cut"

test spec-cut-corners {the corner reader refuses the limits file cut inside the slew row's min = 10} -body {
    equations::corners [limits_copy cut_min "min = 10\n" {min = 1} 1]
} -returnCodes error -result "[file join $work cut_min.toml]:146: the file ends inside line 146, the value of min is cut"

test spec-cut-comment {a limits file whose last line, a comment, has lost its newline is refused as cut} -body {
    readout::spec [limits_copy cut_comment {# Stretch rows.} {# Stretch ro} 1]
} -returnCodes error -result "[file join $work cut_comment.toml]:134: the file ends inside line 134"

foreach {variant original garbled refusal} {
    point   "min = 10\n"                   "min = 1.\n"                   {146: garbled value of min: '1.'}
    sign    "temp = 27\n"                  "temp = -\n"                   {14: garbled value of temp: '-'}
    word    "min = 10\n"                   "min = 10 dB\n"                {146: garbled value of min: '10 dB'}
    boolean "stretch = true\nabout = \"sl" "stretch = tru\nabout = \"sl"  {148: garbled value of stretch: 'tru'}
    element {"fs_85"]}                     {"fs_m}                        {131: unterminated string in the value of corners}
    bracket {"fs_85"]}                     {"fs_85"}                      {131: unterminated array in the value of corners}
    escape  {unit = "V/us"}                {unit = "V\q"}                 {147: bad escape or control character in a string in the value of unit}
    header  "\[\[corner\]\]\nname = \"tt_85\"" "\[\[corners\]\]\nname = \"tt_85\"" {22: unknown table header '[[corners]]'}
    bare    {kit = "sky130"}               {kit sky130}                   {7: neither a comment, a table header nor key = value: 'kit sky130'}
    empty   "temp = 27\n"                  "temp =\n"                     {14: no value for temp}
} {
    test spec-garbled-$variant "a limits file with a garbled line is refused with its line and key: $refusal" -body {
        readout::spec [limits_copy garbled_$variant $original $garbled]
    } -returnCodes error -result "[file join $work garbled_$variant.toml]:$refusal"
}

test spec-comment-after {values followed by comments are read, the stretch row kept apart} -body {
    set commented_spec [readout::spec [limits_copy comment_after "stretch = true\nabout = \"sl" \
                                           "stretch = true  # gates nothing\nabout = \"sl"]]
    set numbered_spec [readout::spec [limits_copy number_comment "min = 60\nunit = \"dB\"\nabout = \"open" \
                                          "min = 6_0 # dB\nunit = \"dB\"\nabout = \"open"]]
    list [dict get $commented_spec stretch] [dict exists $commented_spec rows slew] [dict get $numbered_spec rows dc_gain]
} -result {{psrr slew area} 0 {60 {}}}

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
source tcl/xschem.tcl
source tcl/netlist.tcl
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

test report-sections {the report of a sizing at tt_27 holds its six sections, a row for each planted fault, the faults' figure at the corner and the capacitor} -body {
    set cap [readout::capacitor 0.3e-12 0.3 [dict get $one corners]]
    set design [moved $paper {integrator cap} [list model cap_mim_m3_1 w [dict get $cap w] l [dict get $cap l]]]
    set result [dict create design $design figures [dict create tt_27 [equations::amplifier $paper [lindex [dict get $one corners] 0]]] \
                    rounds 1 count 1 log {{headroom: the seed fits at 1 corners}} capacitor $cap]
    set text [size_report $paper $one $result $opt]
    list [regexp -all -line {^## [1-6]\. } $text] [regexp -all -line {^\| (pair_w_half|degeneration_double|native_bias_moved) \|} $text] \
        [regexp -all -line {^\| tt_27 \| [0-9.]+ \| [0-9.]+ \|$} $text] [regexp -line {^\| cap_mim_m3_1 \| W 22.3 um, L 22.3 um \|$} $text]
} -result {6 3 1 1}

# ---------------------------------------------------------------- integrating capacitor

# corners of the one-corner file and of the sign-off table by name
set signoff [readout::spec signoff/readout.limits.toml]
proc corner_named {name} {
    return [lsearch -inline -index 1 [dict get $::signoff corners] $name]
}
set tt27 [corner_named tt_27]
set ff85 [corner_named ff_85]
set ss85 [corner_named ss_85]

# the c_WxLum columns of a capacitor table (F) at 27 C, from its own .ac runs
proc cap_column {process column} {
    set rows [equations::read_passive build/tables/cap_mim_m3_1/$process.csv [list temp\[C\] $column]]
    return [dict get [lsearch -inline -index 1 $rows 27] $column]
}

test capacitance-ac {the plate formula gives the capacitance of the table's own .ac runs of 10 x 40 and 20 x 20 um within 0.1 %, at tt, ss and ff} -body {
    set list {}
    foreach corner [list $tt27 $ss85 $ff85] process {tt ss ff} {
        foreach {w l} {10 40 20 20} {
            set ac [cap_column $process c_${w}x${l}um\[F\]]
            lappend list [expr {abs([equations::capacitance $corner $w $l] / $ac - 1) < 1e-3}]
        }
    }
    set list
} -result {1 1 1 1 1 1}

test capacitance-hand {the 23.7 um plate at tt by hand: 2 fF/um2 times 561.69 um2, 0.15 fF/um times 94.8 um, and 0.045 aF} -body {
    format %.6e [equations::capacitance $tt27 23.7 23.7]
} -result [format %.6e [expr {0.002 * 561.69e-12 + 1.5e-10 * 94.8e-6 + 4.5e-17}]]

test capacitance-garbled {a plate of no length is refused} -body {
    equations::capacitance $tt27 0 10
} -returnCodes error -result {cap_mim_m3_1: W '0' is no length}

test capacitor-least {the least plate of enough capacitance is taken: a charge 0.01 % inside a step keeps it, one 0.1 % past takes the next} -body {
    set exact [expr {[equations::capacitance $tt27 20.0 20.0] * 0.3}]
    list [dict get [readout::capacitor [expr {$exact * 0.9999}] 0.3 [list $tt27]] w] [dict get [readout::capacitor [expr {$exact * 1.001}] 0.3 [list $tt27]] w]
} -result {20.0 20.1}

test capacitor-worst-corner {the corner of least capacitance sets the plate, in either order of the corners} -body {
    list [dict get [readout::capacitor 0.3e-12 0.3 [list $tt27 $ff85]] w] [dict get [readout::capacitor 0.3e-12 0.3 [list $ff85 $tt27]] w] \
        [dict get [readout::capacitor 0.3e-12 0.3 [list $ff85]] w] [dict get [readout::capacitor 0.3e-12 0.3 [list $tt27]] w]
} -result {23.7 23.7 23.7 22.3}

test capacitor-too-large {a charge past the 30 um plate of the kit's generator is refused with the capacitance named} -body {
    set most [expr {[equations::capacitance $ff85 30.0 30.0] * 0.3}]
    list [dict get [readout::capacitor $most 0.3 [list $ff85]] w] \
        [catch {readout::capacitor [expr {$most * 1.001}] 0.3 [list $ff85]} message] $message
} -match glob -result {30.0 1 {integrator: 1.6* pF is needed, over the 30 um square plate of cap_mim_m3_1}}

test capacitor-garbled {a charge that is no number and a swing of zero are refused} -body {
    list [catch {readout::capacitor abc 0.3 [list $tt27]} a] $a [catch {readout::capacitor 0.3e-12 0 [list $tt27]} b] $b
} -result {1 {integrator: charge 'abc' is no positive number} 1 {integrator: swing '0' is no positive number}}

# ---------------------------------------------------------------- schematic sizes

test schematic-sizes {the pair takes W of all fingers, its dummies one finger at the pair's L, and each side PARALLEL segments} -body {
    set sizes [readout::schematic_sizes [moved $paper {main res parallel} 4]]
    list [dict get $sizes readout_pair M2] [dict get $sizes readout_pair MD1] [lsort [lsearch -all -inline -glob [dict keys [dict get $sizes readout_pair]] R*]] \
        [dict get $sizes readout_ota MPC2] [dict get $sizes readout_boost_n MM1]
} -result {{L 1 W 80 nf 8 model nfet_01v8_lvt} {L 1 W 10 nf 1 model nfet_01v8_lvt} {R1a R1b R1c R1d R2a R2b R2c R2d} {L 0.5 W 60 nf 6 model pfet_01v8_lvt} {L 0.5 W 10 nf 1 model pfet_01v8_lvt}}

test schematic-sizes-fraction {a W that is no whole number is written with its decimals} -body {
    dict get [readout::schematic_sizes [moved $paper {main pcas w} 2.5]] readout_ota MPC1 W
} -result 15

test schematic-sizes-series {a degeneration of two segments in series is refused, since the schematic draws one} -body {
    readout::schematic_sizes [moved $paper {main res series} 2]
} -returnCodes error -result {the schematic draws one segment in series, the design has 2}

# ---------------------------------------------------------------- write-back

# the bias cell of the sizer's own run, whose core and devices the schematic needs
set sized_bias [apply {{} { source build/sizing/sizes.tcl; dict get $sizing bias }}]

test write-round-trip {the sizer draws, sizes and netlists the five cells, and every size reads back from the netlists} -body {
    set out [file join $work write]
    set design [dict replace [moved $paper {main res parallel} 4] bias $sized_bias]
    set message [write_schematics $design $out]
    set spice [read_subckts [file join $out netlist readout_ota.spice]]
    list $message [dict get $spice readout_pair devices XM1 params W] [dict get $spice readout_ota devices XMF2 params L] \
        [xschem::property [file join $out readout_boost_p.sch] MF1 nf] [llength [glob -directory $out *.sym]]
} -match glob -result {{5 schematics written into */write, 293 sizes read back from the netlist} 80 2 8 5}

test write-wrong-device {a design whose group names another device than the drawn one is refused with the instance named} -body {
    write_schematics [dict replace [moved [moved $paper {main res parallel} 4] {main tail device} pfet_01v8_lvt] bias $sized_bias] [file join $work wrong]
} -returnCodes error -match glob -result {*readout_ota.sch: MT1 is drawn as nfet_01v8_lvt, the design has pfet_01v8_lvt}

test netlist-subckts {devices are read by subcircuit with their pins, continuation lines joined and quoted expressions kept} -body {
    set cells [read_subckts $cases/two_cells.spice]
    list [dict keys $cells] [dict get $cells inner pins] [dict get $cells inner devices XM1 nodes] \
        [dict get $cells inner devices XM1 params W] [dict get $cells inner devices XM1 params ad] \
        [dict get $cells outer devices XI1 model]
} -result {{outer inner} {d g vss} {d g s vss} 20 {'int((nf+1)/2) * W/nf * 0.29'} inner}

test netlist-merged {read_netlist gives every subcircuit's devices by name with parameter names in lower case} -body {
    set devices [read_netlist $cases/two_cells.spice]
    list [lsort [dict keys $devices]] [dict get $devices XM1 params w] [dict get $devices XM1 model]
} -result {{XI1 XM1} 20 sky130_fd_pr__nfet_01v8_lvt}

test netlist-outside {a device line outside any subcircuit is refused} -body {
    read_subckts $cases/outside.spice
} -returnCodes error -match glob -result {*: XM9 outside a subcircuit}

test netlist-unclosed {a subcircuit without .ends is refused} -body {
    read_subckts $cases/unclosed.spice
} -returnCodes error -match glob -result {*: .subckt inner is not closed}

test size-no-charge {a seed without the integrator's full-scale charge is refused} -body {
    readout::size [dict remove $paper integrator] $one
} -returnCodes error -result {the seed has no integrator charge}

test options-flag {--write reads 1 among the pairs, and 0 when absent} -body {
    list [dict get [options {--out x --write --design y} {out design} build/sizing {write}] write] \
        [dict get [options {--out x} {out} build/sizing {write}] write]
} -result {1 0}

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
