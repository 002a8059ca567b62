# ------------------------------------------------------------------------------
# readout.tcl    sizing procedure of the read-out amplifier
# ------------------------------------------------------------------------------
package require Tcl 8.6

if {![info exists ::equations::pi]} {
    source [file join [file dirname [file normalize [info script]]] equations.tcl]
}

namespace eval readout {

    # ---------------------------------------------------------------- rules

    # evaluator of each binding row: figure of equations::amplifier, sense, scale to the row's
    # unit and the unit; offset is judged as the larger of |mean +- 3 sigma| against the row's max
    variable evaluators {
        dc_gain        {{gain_db min 1 dB} {gain_low_db min 1 dB}}
        gbw            {{gbw min 1e-6 MHz}}
        phase_margin   {{pm min 1 deg}}
        input_noise    {{noise_floor max 1e9 nV/rtHz}}
        supply_current {{current max 1e6 uA}}
        offset         {{offset_3sigma max 1e3 mV}}
    }

    # margin past every bound, and the least booster gain (V/V) (architecture section 8)
    variable margin      0.10
    variable boost_least 30

    # Stability over the whole band (doc/sizer.md section 3): the main loop crosses 1 once and
    # keeps a gain margin of 10 dB, and each booster's local loop keeps 60 deg of phase margin.
    # The search holds the margins 10 % past these rules, as it holds the rows: 11 dB and 66 deg.
    variable crossings_most 1
    variable gm_least       10
    variable local_pm_least 60

    # the kit of the tables
    variable kit sky130

    # corners of the search before any other is found binding
    variable first_corners {ss_85 ff_85 fs_85}

    # rounds of the search; a corner that fails the whole check starts another
    variable rounds 4

    # integrating capacitor: square plates on a 0.1 um step up to the kit generator's 30 um side
    variable cap_step 0.1
    variable cap_least 2.0
    variable cap_most 30.0

    # ---------------------------------------------------------------- space

    # Currents in A, lengths and finger widths in um. The degeneration is 5p73 segments of 5 um,
    # PARALLEL of them on each side; the layout's common-centroid stack needs an even count. A
    # booster's current is its pair's, and its branch carries half of it. A booster's cc is a
    # square cap_mim_m3_1 plate of the given side (um), about 30 to 1200 fF, and so is the
    # output's cout.
    variable currents {
        ipair    {16e-6 18e-6 20e-6 22e-6 24e-6}
        ibranch  {9e-6 9.5e-6 10e-6 10.5e-6 11e-6 12e-6}
        parallel {2 4}
    }
    variable groups {
        boost_p.current {i {5e-6 5.5e-6 6e-6 6.25e-6 6.5e-6 7e-6 7.5e-6}}
        boost_n.current {i {5e-6 5.5e-6 6e-6 6.25e-6 6.5e-6 7e-6 7.5e-6}}
        main.cout       {side {10 12 14 16 17 18 19 20 22 24}}
        boost_p.cc      {side {4 6 8 10 12 14 17 20 24 28}}
        boost_n.cc      {side {4 6 8 10 12 14 17 20 24 28}}
        main.pair       {l {0.5 1 2}    nf {4 6 8 10 12}}
        main.tail       {l {1 2 4}      nf {1 2 3 4 6}}
        main.fold       {l {1 2 4}      nf {12 16 20 24 28 32}}
        main.pcas       {l {0.5 1}      nf {3 4 5 6 8 10}}
        main.ncas       {l {0.5 1}      nf {1 2 3 4}}
        main.mirror     {l {0.5 1 2}    nf {2 3 4 6}}
        boost_p.pair    {l {0.5 1}      nf {1 2 3}}
        boost_p.fold    {l {1 2}        nf {2 4 8}}
        boost_p.pcas    {l {0.5 1}      nf {1 2 3}}
        boost_p.mirror  {l {0.5 1}      nf {1 2}}
        boost_n.pair    {l {0.5 1}      nf {1 2 3}}
        boost_n.fold    {l {1 2}        nf {1 2 4}}
        boost_n.pcas    {l {0.5 1}      nf {1 2}}
        boost_n.mirror  {l {0.5 1}      nf {1 2}}
    }

    # ---------------------------------------------------------------- counts

    variable count 0
    variable log {}
    variable misses
}

# ---------------------------------------------------------------- specification

# Reads a limits file: {kit K corners {...} rows {name {min max}} stretch {names}}. A line that
# equations::limits_text refuses, a binding row without an evaluator, a row of an evaluator that
# is missing, a garbled row or another kit than the tables' is refused.
proc readout::spec {path} {
    variable evaluators
    variable kit
    if {![file readable $path]} { error "no specification file $path" }
    set text [equations::limits_text $path]
    if {![regexp -line {^kit\s*=\s*"([^"]*)"\s*$} $text -> found]} { error "$path: no kit" }
    if {$found ne $kit} { error "$path: kit '$found', the tables hold $kit" }
    set rows [dict create]
    set stretch {}
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set body [lindex [split $block {[}] 0]
        if {![regexp -line {^name\s*=\s*"([a-z0-9_]+)"\s*$} $body -> name]} { error "$path: a spec row has no name" }
        if {![regexp -line {^figure\s*=\s*"[^"]+"\s*$} $body]} { error "$path: row $name has no figure" }
        set bounds {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(.*?)\\s*$" $body -> value]} {
                if {![string is double -strict $value]} { error "$path: row $name: $key '$value' is no number" }
                lappend bounds $value
            } else {
                lappend bounds {}
            }
        }
        if {[lindex $bounds 0] eq "" && [lindex $bounds 1] eq ""} { error "$path: row $name has no bound" }
        if {[regexp -line {^stretch\s*=\s*true\s*$} $body]} {
            lappend stretch $name
            continue
        }
        if {![dict exists $evaluators $name]} { error "$path: binding row $name has no evaluator" }
        dict set rows $name $bounds
    }
    foreach name [dict keys $evaluators] {
        if {![dict exists $rows $name]} { error "the limits file has no row $name ($path)" }
    }
    return [dict create kit $found corners [equations::corners $path] rows $rows stretch $stretch]
}

# {row key sense scale bound target} of each binding row, the target 10 % past the bound
proc readout::targets {rows} {
    variable evaluators
    variable margin
    set list {}
    dict for {row bounds} $rows {
        lassign $bounds low high
        foreach entry [dict get $evaluators $row] {
            lassign $entry key sense scale
            set bound [expr {$sense eq "min" ? $low : $high}]
            if {$bound eq ""} { error "row $row has no $sense bound for $key" }
            set target [expr {$sense eq "min" ? $bound + $margin * abs($bound) : $bound - $margin * abs($bound)}]
            lappend list [list $row $key $sense $scale $bound $target]
        }
    }
    return $list
}

# ---------------------------------------------------------------- judging

# Shortfalls of one corner's figures: {row key value target share} of each row short of its
# target, "slack DEVICE" where a device has less than the saturation margin, "booster NAME
# gain" where a booster has less than boost_least, and, where the figures hold the whole band,
# "stability crossings" and "stability gain_margin" of the main loop and "booster NAME
# local_pm" of a local loop short of its rule with the 10 % margin.
proc readout::shortfalls {figures targets} {
    variable boost_least
    variable crossings_most
    variable gm_least
    variable local_pm_least
    set list {}
    foreach entry $targets {
        lassign $entry row key sense scale bound target
        if {![dict exists $figures $key]} { error "the figures hold no $key for row $row" }
        set value [expr {[dict get $figures $key] * $scale}]
        if {($sense eq "min" && $value < $target) || ($sense eq "max" && $value > $target)} {
            lappend list [list $row $key $value $target [expr {abs($value - $target) / abs($bound)}]]
        }
    }
    lassign [dict get $figures least] device slack
    if {$slack < 0} { lappend list [list slack $device $slack 0 [expr {-$slack / $equations::margin}]] }
    dict for {which b} [dict get $figures loop_boosters] {
        set a0 [dict get $b a0]
        if {$a0 < $boost_least} {
            lappend list [list booster $which $a0 $boost_least [expr {($boost_least - $a0) / $boost_least}]]
        }
    }
    if {![dict exists $figures band]} { return $list }
    foreach key {crossings gm_db local_pm} {
        if {![dict exists $figures $key]} { error "the whole-band figures hold no $key" }
    }
    variable margin
    set count [dict get $figures crossings]
    if {$count > $crossings_most} {
        lappend list [list stability crossings $count $crossings_most [expr {double($count - $crossings_most)}]]
    }
    set gm [dict get $figures gm_db]
    set target [expr {$gm_least * (1 + $margin)}]
    if {$gm < $target} {
        lappend list [list stability gain_margin $gm $target [expr {($target - $gm) / $gm_least}]]
    }
    set target [expr {$local_pm_least * (1 + $margin)}]
    dict for {which pm} [dict get $figures local_pm] {
        if {$pm < $target} {
            lappend list [list booster $which.local_pm $pm $target [expr {($target - $pm) / $local_pm_least}]]
        }
    }
    return $list
}

# how far a design's failures lie from every target: the sum of their shares, 100 for a corner
# that the equations cannot place
proc readout::deficit {failures} {
    set sum 0.0
    dict for {corner list} $failures {
        foreach entry $list {
            set sum [expr {$sum + ([lindex $entry 0] eq "error" ? 100.0 : [lindex $entry 4])}]
        }
    }
    return $sum
}

# Figures of a design at each corner and its shortfalls: {ok 0|1 figures {corner figures}
# failures {corner shortfalls}}. A design the equations cannot place (a node outside the
# tables, no operating point) fails with the reason. With QUICK the first failing corner ends
# the evaluation.
proc readout::evaluate {design corners targets {quick 1}} {
    variable count
    variable misses
    set figures [dict create]
    set failures [dict create]

    # the corners that failed most often come first, so that a quick evaluation ends soon
    set given $corners
    set keyed [lmap corner $corners {
        set name [dict get $corner name]
        list [expr {[info exists misses($name)] ? $misses($name) : 0}] $corner
    }]
    set corners [lmap entry [lsort -integer -decreasing -index 0 $keyed] { lindex $entry 1 }]
    foreach corner $corners {
        incr count
        set name [dict get $corner name]
        # the whole band, which costs most, is solved only where every other rule holds
        if {[catch {
            set f [equations::amplifier $design $corner 0]
            set short [shortfalls $f $targets]
            if {![llength $short]} {
                set f [dict merge $f [equations::whole_band $design $corner]]
                set short [shortfalls $f $targets]
            }
        } message]} {
            dict set failures $name [list [list error $message]]
            continue
        }
        dict set figures $name $f
        if {[llength $short]} {
            dict set failures $name $short
            incr misses($name)
            if {$quick} { break }
        }
    }
    set ordered [dict create]
    foreach corner $given {
        set name [dict get $corner name]
        if {[dict exists $figures $name]} { dict set ordered $name [dict get $figures $name] }
    }
    return [dict create ok [expr {[dict size $failures] == 0}] figures $ordered failures $failures]
}

# the design at another supply: the nodes that the bias cell sets from vdd move with it (the
# main stage's and booster P's fold nodes, and booster N's, which is described from vdd), and
# the nodes set from vss stay
proc readout::at_supply {design vdd} {
    set step [expr {$vdd - 1.2}]
    foreach stage {main boost_p boost_n} {
        if {[dict exists $design $stage]} {
            dict set design $stage vfold [expr {[dict get $design $stage vfold] + $step}]
        }
    }
    return $design
}

# the deficit of a design over the corners, or BOUND as soon as the corners taken so far reach it
proc readout::bounded_deficit {design corners targets bound} {
    set sum 0.0
    foreach corner $corners {
        set result [evaluate $design [list $corner] $targets 0]
        set sum [expr {$sum + [deficit [dict get $result failures]]}]
        if {$sum >= $bound} { return $bound }
    }
    return $sum
}

# ---------------------------------------------------------------- objective

# supply current at tt (A): both sides of the main stage and each booster, and the bias cell
proc readout::current {design} {
    set sum [expr {2 * ([dict get $design main ipair] + [dict get $design main ibranch])}]
    foreach which {boost_p boost_n} {
        if {[dict exists $design $which]} {
            set sum [expr {$sum + 2 * ([dict get $design $which ipair] + [dict get $design $which ibranch])}]
        }
    }
    return [expr {$sum + [dict get $design bias current]}]
}

# gate area (um2) of every device, both sides, the degeneration's resistor area and the
# compensation plates
proc readout::area {design} {
    set sum 0.0
    foreach stage {main boost_p boost_n} {
        if {![dict exists $design $stage]} { continue }
        foreach key {cc cout} {
            if {[dict exists $design $stage $key]} {
                set sum [expr {$sum + [dict get $design $stage $key w] * [dict get $design $stage $key l]}]
            }
        }
        foreach group {pair tail fold pcas ncas mirror} {
            if {![dict exists $design $stage $group]} { continue }
            set g [dict get $design $stage $group]
            set sum [expr {$sum + 2 * [dict get $g w] * [dict get $g nf] * [dict get $g l]}]
        }
    }
    set res [dict get $design main res]
    set width [expr {[equations::res_width [dict get $res width]] * 1e6}]
    set count [expr {2 * [dict get $res series] * [dict get $res parallel]}]
    return [expr {$sum + $count * $width * [dict get $res length]}]
}

# The best of candidates {design ...}: least current, then least area; ties keep the first.
proc readout::pick {candidates} {
    if {[llength $candidates] == 0} { error "no candidate to pick from" }
    return [lindex [ordered $candidates] 0]
}

# candidates in the order of the objective, best first: current to 1 pA, then area; lsort
# keeps the given order among equals
proc readout::ordered {candidates} {
    set keyed [lmap design $candidates {
        list [expr {round([current $design] * 1e12)}] [area $design] $design
    }]
    set sorted [lsort -integer -index 0 [lsort -real -index 1 $keyed]]
    return [lmap entry $sorted { lindex $entry 2 }]
}

# ---------------------------------------------------------------- moves

# a design with the main stage's currents and degeneration of a grid point
proc readout::with_currents {design ipair ibranch parallel} {
    dict set design main ipair $ipair
    dict set design main ibranch $ibranch
    dict set design main res parallel $parallel
    return $design
}

# the candidates of one group: each length and finger count, each current of a booster, or
# each plate of a compensation capacitor (the output's cout, a booster's cc)
proc readout::group_candidates {design path space} {
    lassign [split $path .] stage group
    set list {}
    if {$group in {cc cout}} {
        foreach side [dict get $space side] {
            dict set design $stage $group [dict create w $side l $side]
            lappend list $design
        }
        return $list
    }
    if {$group eq "current"} {
        foreach i [dict get $space i] {
            dict set design $stage ipair $i
            dict set design $stage ibranch [expr {$i / 2}]
            lappend list $design
        }
        return $list
    }
    foreach l [dict get $space l] {
        foreach nf [dict get $space nf] {
            dict set design $stage $group l $l
            dict set design $stage $group nf $nf
            lappend list $design
        }
    }
    return $list
}

# ---------------------------------------------------------------- search

proc readout::note {text} {
    variable log
    lappend log $text
}

# the corners of CORNERS named in NAMES, in the order of CORNERS
proc readout::some {corners names} {
    return [lmap corner $corners { expr {[dict get $corner name] in $names ? $corner : [continue]} }]
}

# the grid of the main stage's currents and degeneration: the least-current point that meets
# every row at the search corners, or, where none does, the point nearest to meeting them
# (readout::deficit), which the group sweeps that follow take on
proc readout::stage_currents {design corners targets} {
    variable currents
    set grid {}
    foreach ipair [dict get $currents ipair] {
        foreach ibranch [dict get $currents ibranch] {
            foreach parallel [dict get $currents parallel] {
                lappend grid [with_currents $design $ipair $ibranch $parallel]
            }
        }
    }
    set tried 0
    foreach candidate [ordered $grid] {
        incr tried
        if {[dict get [evaluate $candidate $corners $targets] ok]} {
            note "currents: $tried of [llength $grid] grid points tried"
            return $candidate
        }
    }
    set best ""
    foreach candidate [ordered $grid] {
        set score [bounded_deficit $candidate $corners $targets [expr {$best eq "" ? 1e9 : [lindex $best 0]}]]
        if {$best eq "" || $score < [lindex $best 0]} { set best [list $score $candidate] }
    }
    note [format "currents: none of %d grid points meets every row; the nearest, %.3f short, is taken" \
              [llength $grid] [lindex $best 0]]
    return [lindex $best 1]
}

# The group sweeps: each group in turn, the other groups held. A design that meets every row at the
# search corners takes the group's candidate of least current, then least area, that still
# meets them; one that does not takes the candidate nearest to meeting them (readout::deficit).
# A design still short after a pass gets another, up to three.
proc readout::stage_groups {design corners targets} {
    variable tried_groups 0
    for {set passes 1} {$passes <= 3} {incr passes} {
        set design [groups_pass $design $corners $targets]
        if {[dict get [evaluate $design $corners $targets] ok]} { break }
    }
    note "groups: $tried_groups candidates tried in [expr {min($passes, 3)}] passes"
    return $design
}
proc readout::groups_pass {design corners targets} {
    variable groups
    variable tried_groups
    dict for {path space} $groups {
        lassign [split $path .] stage
        if {![dict exists $design $stage]} { continue }
        set candidates [group_candidates $design $path $space]
        set now [evaluate $design $corners $targets 0]
        if {[dict get $now ok]} {
            foreach candidate [ordered $candidates] {
                incr tried_groups
                if {$candidate eq $design || [dict get [evaluate $candidate $corners $targets] ok]} {
                    set design $candidate
                    break
                }
            }
            continue
        }
        # the corners where the design falls short are taken first
        set best [deficit [dict get $now failures]]
        set short [dict keys [dict get $now failures]]
        set order [concat [some $corners $short] [lmap c $corners { expr {[dict get $c name] in $short ? [continue] : $c} }]]
        set held $design
        foreach candidate $candidates {
            incr tried_groups
            if {$candidate eq $held} { continue }
            set score [bounded_deficit $candidate $order $targets $best]
            if {$score < $best} {
                set best $score
                set design $candidate
            }
        }
    }
    return $design
}

# Sizes DESIGN (the hand sizing as the seed: topology, voltages, bias) against the rows of SPEC,
# and the integrator's capacitor for the seed's charge. Returns {design figures rounds count log
# capacitor}; stops with the device named where the seed has no headroom, and when no design is
# found.
proc readout::size {design spec} {
    variable count
    variable log
    variable misses
    variable first_corners
    variable rounds
    set count 0
    set log {}
    array unset misses
    set corners [dict get $spec corners]
    set targets [targets [dict get $spec rows]]
    if {![dict exists $design integrator charge]} { error "the seed has no integrator charge" }

    # headroom of the seed at every corner and over the output range
    foreach corner $corners {
        incr count
        set figures [equations::amplifier $design $corner]
        equations::check_headroom [dict get $figures slack] $corner
    }
    note "headroom: the seed fits at [llength $corners] corners"

    # The bias core first and its cell once a design is found, since the cell's replicas copy the
    # design's devices. The search moves the currents with the resistor's corner and takes the
    # seed's current for the cell (design review D2).
    set tt27 ""
    foreach corner $corners {
        if {[dict get $corner name] eq "tt_27"} { set tt27 $corner }
    }
    if {$tt27 eq ""} { error "sizing: the bias cell is sized at tt_27, which the specification does not list" }
    if {[dict exists $design bias core]} {
        dict set design bias core [bias::size_core [dict get $design bias core] $tt27]
        note [format "bias core: R1 %s, R6 %s, PTAT weight %.4f for a flat sum with the resistor's drift" \
                  [dict get $design bias core r1] [dict get $design bias core r6] [dict get $design bias core flat]]
    }

    set names [lmap c [some $corners $first_corners] { dict get $c name }]
    for {set round 1} {$round <= $rounds} {incr round} {
        set search [some $corners $names]
        note "round $round at [join $names {, }]"
        set sized [stage_groups $design $search $targets]
        set sized [stage_groups [stage_currents $sized $search $targets] $search $targets]

        # the whole check; a failing corner joins the search
        set result [evaluate $sized $corners $targets 0]
        if {[dict get $result ok]} {
            # the bias cell for the design found, which the search does not see (design review D2)
            if {[dict exists $sized bias core]} {
                dict set sized bias [dict merge [dict get $sized bias] [bias::size_cell $sized $tt27]]
                dict set sized bias supply [dict get [bias::predict $sized $tt27] supply]
                note [format "bias cell drawn for the design found: %.2f uA from vdd at tt_27, against the %.0f uA that the search takes" \
                          [expr {[dict get $sized bias supply] * 1e6}] [expr {[dict get $sized bias current] * 1e6}]]
            }
            note "round $round: every row met at [llength $corners] corners"
            set cap [capacitor [dict get $design integrator charge] [dict get $design swing_low] $corners]
            dict set sized integrator cap [list model cap_mim_m3_1 w [dict get $cap w] l [dict get $cap l]]
            return [dict create design $sized figures [dict get $result figures] rounds $round count $count log $log \
                        capacitor $cap]
        }
        set failed [dict keys [dict get $result failures]]
        note "round $round: short at [join $failed {, }]: [dict get $result failures]"
        set names [lsort -unique [concat $names $failed]]
        set design $sized
    }
    error "sizing: no design meets every row at every corner after $rounds rounds"
}

# ---------------------------------------------------------------- integrating capacitor

# The integrator's cap_mim_m3_1: the least square plate whose capacitance at every corner is at
# least the full-scale charge over the output swing, so that full scale never takes out below
# Vref - swing. Returns {w l} in um and the capacitance at each corner.
proc readout::capacitor {charge swing corners} {
    variable cap_step
    variable cap_least
    variable cap_most
    foreach {name value} [list charge $charge swing $swing] {
        if {![string is double -strict $value] || $value <= 0} { error "integrator: $name '$value' is no positive number" }
    }
    set need [expr {$charge / $swing}]
    set steps [expr {round(($cap_most - $cap_least) / $cap_step)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set side [expr {round(($cap_least + $k * $cap_step) * 1000) / 1000.0}]
        set values [dict create]
        foreach corner $corners {
            dict set values [dict get $corner name] [equations::capacitance $corner $side $side]
        }
        if {[tcl::mathfunc::min {*}[dict values $values]] >= $need} {
            return [dict create w $side l $side need $need values $values]
        }
    }
    error [format "integrator: %.3g pF is needed, over the %g um square plate of cap_mim_m3_1" \
               [expr {$need * 1e12}] $cap_most]
}

# ---------------------------------------------------------------- schematic sizes

# a size as the schematic writes it, to six digits (80, 0.5)
proc readout::number {value} {
    return [format %.6g $value]
}

# the L, W (all fingers) and nf of a device group
proc readout::mos_sizes {group} {
    set w [expr {[dict get $group w] * [dict get $group nf]}]
    return [list L [number [dict get $group l]] W [number $w] nf [dict get $group nf] model [dict get $group device]]
}

# The sizes of each schematic's instances: {cell {instance {key value ...}}}. The model is given
# so that the drawn device can be checked; the sizer writes L, W and nf.
proc readout::schematic_sizes {design} {
    set cells [dict create]
    set pair [dict get $design main pair]
    dict set cells readout_pair M1 [mos_sizes $pair]
    dict set cells readout_pair M2 [mos_sizes $pair]
    set dummy [dict replace $pair nf 1]
    dict set cells readout_pair MD1 [mos_sizes $dummy]
    dict set cells readout_pair MD2 [mos_sizes $dummy]

    # degeneration: PARALLEL single segments a side
    set res [dict get $design main res]
    if {[dict get $res series] != 1} { error "the schematic draws one segment in series, the design has [dict get $res series]" }
    set letters abcdefghijklmnopqrstuvwxyz
    for {set k 0} {$k < [dict get $res parallel]} {incr k} {
        foreach side {R1 R2} {
            dict set cells readout_pair $side[string index $letters $k] \
                [list L [number [dict get $res length]] model res_xhigh_po_[dict get $res width]]
        }
    }

    # main stage and boosters
    set names {
        readout_ota     main    {tail MT fold MF pcas MPC ncas MNC mirror MM}
        readout_boost_p boost_p {pair M tail MT fold MF pcas MC mirror MM}
        readout_boost_n boost_n {pair M tail MT fold MF pcas MC mirror MM}
    }
    foreach {cell stage groups} $names {
        foreach {group prefix} $groups {
            if {![dict exists $design $stage $group]} { error "the design has no $stage $group" }
            foreach side {1 2} {
                dict set cells $cell $prefix$side [mos_sizes [dict get $design $stage $group]]
            }
        }
    }

    # the compensation capacitors in readout_ota: on out, on gp and on gn
    foreach {stage key name} {main cout CCO boost_p cc CCP boost_n cc CCN} {
        if {![dict exists $design $stage $key]} { error "the design has no $stage $key" }
        set plate [dict get $design $stage $key]
        dict set cells readout_ota $name [list W [number [dict get $plate w]] L [number [dict get $plate l]] \
                                              model cap_mim_m3_1]
    }
    return $cells
}
