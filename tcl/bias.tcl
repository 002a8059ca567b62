# ------------------------------------------------------------------------------
# bias.tcl    bias cell sizing and per-corner prediction
# ------------------------------------------------------------------------------
# Needs tcl/equations.tcl (and its tables) loaded. Lengths and finger widths in um, currents in A.
package require Tcl 8.6

namespace eval bias {
    # finger widths and counts tried for replicas, and counts for cascode replicas
    variable replica_fingers  {1 2 3 4 5 6 7 8}
    variable replica_widths   {1.5 4}
    variable cascode_fingers  {1 2 4 8 16 32}

    # the ten lines: the amplifier stage and group that each biases, and its kind
    variable lines {
        bias_tail main    tail current
        bias_fold main    fold current
        bias_pcas main    pcas cascode
        bias_ncas main    ncas cascode
        bp_tail   boost_p tail current
        bp_fold   boost_p fold current
        bp_cas    boost_p pcas cascode
        bn_tail   boost_n tail current
        bn_fold   boost_n fold current
        bn_cas    boost_n pcas cascode
    }

    # The replica stack of each line: replica, its cascode (or none for a cascode line), feeder
    # (MS* sinks from nsum, MF* sources from psum) and the node between replica and cascode.
    variable stacks {
        bias_tail {replica MRT   cascode MRTC  feeder MFT   node xt   cas self}
        bias_fold {replica MRF   cascode MRFC  feeder MSF   node xf   cas bias_pcas}
        bias_pcas {replica MRPC  cascode {}    feeder MSPC  node plev cas {}}
        bias_ncas {replica MRNC  cascode {}    feeder MFNC  node nlev cas {}}
        bp_tail   {replica MRBT  cascode MRBTC feeder MFBT  node xbt  cas plev}
        bp_fold   {replica MRBF  cascode MRBFC feeder MSBF  node xbf  cas bp_cas}
        bp_cas    {replica MRBPC cascode {}    feeder MSBPC node plev cas {}}
        bn_tail   {replica MRNT  cascode MRNTC feeder MSNT  node xnt  cas nlev}
        bn_fold   {replica MRNF  cascode MRNFC feeder MFNF  node xnf  cas bn_cas}
        bn_cas    {replica MRBNC cascode {}    feeder MFBNC node nlev cas {}}
    }
}

# ---------------------------------------------------------------- devices

proc bias::sign {device} {
    return [expr {[string match pfet* $device] ? -1 : 1}]
}

# |VGS| of a device dict {device l w nf} at a current, its |VDS| and |VSB| (V)
proc bias::vgs {dev current vds vsb corner} {
    set point [equations::point bias [dict replace $dev current $current] $corner $vds $vsb]
    return [dict get $point vgs]
}

# current of a device dict at |VGS|, |VDS|, |VSB| (A)
proc bias::current {dev vgs vds vsb corner} {
    set h [equations::handle [dict get $dev device] $corner]
    return [lookup::current $h [dict get $dev nf] 1 [dict get $dev l] [dict get $dev w] \
                [dict get $corner temp] $vsb $vds $vgs]
}

# |VGS| of a diode-connected device (VDS = VGS) at a current
proc bias::diode {dev current vsb corner} {
    set v 0.4
    for {set k 0} {$k < 30} {incr k} {
        set next [vgs $dev $current $v $vsb $corner]
        if {abs($next - $v) < 1e-7} { break }
        set v $next
    }
    return $next
}

# ---------------------------------------------------------------- core

# the core's PTAT and VGS/R cells in the form of equations::ptat and equations::vgs_r
proc bias::ptat_cell {core} {
    set ptat [dict get $core ptat]
    return [dict create device [dict get $ptat device] l [dict get $ptat l] w [dict get $ptat w] \
                a3 [dict get $ptat a3] a4 [dict get $ptat a4] vd4 [dict get $core vd4] res [dict get $core r1]]
}
proc bias::vgs_cell {core} {
    set vgs [dict get $core vgs]
    return [dict create device [dict get $vgs device] l [dict get $vgs l] w [dict get $vgs w] \
                a6 [dict get $vgs a6] vd6 [dict get $core vd6] res [dict get $core r6] m6 [expr {1.0 / [mirror_split $core]}]]
}

# fingers of MP7's diode to MP6's one: the core's split, 1 where it gives none
proc bias::mirror_split {core} {
    set split [expr {[dict exists $core split] ? [dict get $core split] : 1}]
    if {![string is integer -strict $split] || $split < 1} { error "bias: the core's split '$split' is no whole number of fingers" }
    return $split
}

# a pfet mirror's output over its diode's current, finger for finger, at the output's |VDS|
proc bias::mirror_ratio {dev vsg vsd corner} {
    set one [dict replace $dev nf 1]
    return [expr {[current $one $vsg $vsd 0 $corner] / [current $one $vsg $vsg 0 $corner]}]
}

# The summed current (A) at a corner and its two parts; DRIFT restores the resistor's drift.
# The PTAT mirror hands M3 more current than M4 by its output's VDS, and the sum's pfets theirs.
proc bias::core_currents {core corner {drift 0}} {
    equations::remember bias_core [list $core $corner $drift] { core_solve $core $corner $drift }
}
proc bias::core_solve {core corner drift} {
    set c [dict replace $corner drift $drift]
    set vdd [dict get $corner vdd]
    set sum [dict get $core sum]
    set p [dict get $core pfet]
    set ptat_dev [dict get $core ptat]
    set vgs_dev [dict get $core vgs]
    set ptat_cell [ptat_cell $core]
    set vgs_cell [vgs_cell $core]
    set r1 [equations::resistance $c [dict get $core r1]]
    set r6 [equations::resistance $c [dict get $core r6]]

    # PTAT loop with M4's drain on its pfet diode and M3 fed by the mirror's output
    set m3 1.0
    for {set k 0} {$k < 4} {incr k} {
        set ptat [dict get [equations::ptat [dict replace $ptat_cell m3 $m3] $c] current]
        set vsg [diode [dict replace $p nf [dict get $sum np]] $ptat 0 $c]
        set n1 [diode [dict create device [dict get $ptat_dev device] l [dict get $ptat_dev l] w [dict get $ptat_dev w] \
                           nf [dict get $ptat_dev a3]] [expr {$ptat * $m3}] 0 $c]
        set m3 [mirror_ratio $p $vsg [expr {$vdd - $n1}] $c]
        dict set ptat_cell vd4 [expr {max(0.1, $vdd - $vsg - $ptat * $r1)}]
    }

    # VGS/R loop with M6's drain at g6 plus the follower's VGS, fed by MP6, which has n6 of the
    # nv fingers of MP7's diode; M6's share starts from the cell's finger ratio
    set fingers6 [dict get $sum n6]
    set m6 [dict get $vgs_cell m6]
    for {set k 0} {$k < 4} {incr k} {
        set vgs [dict get [equations::vgs_r [dict replace $vgs_cell m6 $m6] $c] current]
        set vsg_v [diode [dict replace $p nf [dict get $sum nv]] $vgs 0 $c]
        set g6 [expr {$vgs * $r6}]
        set follower [vgs [dict get $core follower] $vgs [expr {max(0.05, $vdd - $vsg_v - $g6)}] $g6 $c]
        set d6 [expr {max(0.05, $g6 + $follower)}]
        set m6 [expr {[mirror_ratio $p $vsg_v [expr {$vdd - $d6}] $c] * $fingers6 / double([dict get $sum nv])}]
        dict set vgs_cell vd6 $d6
    }
    set total [expr {[dict get $sum kp] / double([dict get $sum np]) * $ptat + [dict get $sum kv] / double([dict get $sum nv]) * $vgs}]
    if {[dict exists $core ns]} {
        for {set k 0} {$k < 4} {incr k} {
            set nsum [diode {device nfet_01v8_lvt l 2 w 10 nf 1} [expr {$total / [dict get $core ns]}] 0 $c]
            set total [expr {[dict get $sum kp] / double([dict get $sum np]) * $ptat * [mirror_ratio $p $vsg [expr {$vdd - $nsum}] $c]
                             + [dict get $sum kv] / double([dict get $sum nv]) * $vgs * [mirror_ratio $p $vsg_v [expr {$vdd - $nsum}] $c]}]
        }
    }
    return [dict create ptat $ptat vgs $vgs sum $total m3 $m3 m6 $m6]
}

# A resistor chain of 0p35 segments for a core loop: the fewest segments, and their length, that
# carry TARGET (A) at tt_27. COMMAND, with a resistor dict appended, gives the loop's current.
proc bias::resistor_for {what target command} {
    foreach series {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        set low 5.0
        set high 20.0
        set i_low [{*}$command [dict create width 0p35 length $low series $series parallel 1]]
        set i_high [{*}$command [dict create width 0p35 length $high series $series parallel 1]]
        foreach i [list $i_low $i_high] {
            if {![string is double -strict $i] || $i != $i} { error "bias: $what's current '$i' is no number" }
        }
        if {$i_high > $target} { continue }
        if {$i_low < $target} { error "bias: $what cannot carry [format %.3g $target] A on 0p35 segments" }
        for {set k 0} {$k < 24} {incr k} {
            set mid [expr {($low + $high) / 2}]
            set i_mid [{*}$command [dict create width 0p35 length $mid series $series parallel 1]]
            if {$i_mid > $target} { set low $mid } else { set high $mid }
        }
        return [dict create width 0p35 length [format %.3f [expr {($low + $high) / 2}]] series $series parallel 1]
    }
    error "bias: $what needs more than 16 segments"
}

# Sizes the core at tt_27: R1 and R6 for the seed's loop currents, then the PTAT mirror whose
# weight makes the sum equal at -40 and 85 C with the resistor's drift restored. MP7 takes
# split fingers to MP6's one (1 unless the core gives split), and MPS2 as many as MP7.
proc bias::size_core {core tt27} {
    set ptat [dict get $core ptat]
    set split [mirror_split $core]
    set mirror [dict create nv $split kv $split n6 1]
    set r1 [resistor_for PTAT [dict get $core iptat] [list apply {{core tt27 res} {
        dict set core r1 $res
        dict get [equations::ptat [bias::ptat_cell $core] $tt27] current
    }} $core $tt27]]
    dict set core r1 $r1
    set r6 [resistor_for VGS/R [dict get $core ivgs] [list apply {{core tt27 res} {
        dict set core r6 $res
        dict get [equations::vgs_r [bias::vgs_cell $core] $tt27] current
    }} $core $tt27]]
    dict set core r6 $r6

    # weight of the PTAT part for a flat sum with the drift restored, from both loops as their
    # mirrors close them
    dict set core sum [dict merge {np 1 kp 1} $mirror]
    set ends [lmap temp {-40 85} { core_solve $core [dict replace $tt27 temp $temp] 1 }]
    set rise_ptat [expr {[dict get [lindex $ends 1] ptat] - [dict get [lindex $ends 0] ptat]}]
    set rise_vgs [expr {[dict get [lindex $ends 1] vgs] - [dict get [lindex $ends 0] vgs]}]
    if {$rise_ptat <= 0 || $rise_vgs >= 0} {
        error "bias: with the resistor's drift the PTAT current must rise and the VGS/R current fall\
            from -40 to 85 C ([format %.3g $rise_ptat] and [format %.3g $rise_vgs] A)"
    }
    set flat [expr {-$rise_vgs / $rise_ptat}]
    set best {}
    foreach np {1 2 3 4 5 6 7 8 9 10 11 12 14 16} {
        foreach kp {1 2 3 4} {
            set error [expr {abs($kp / double($np) - $flat)}]
            if {$best eq "" || $error < [lindex $best 0]} { set best [list $error $np $kp] }
        }
    }
    lassign $best - np kp
    dict set core sum [dict merge [dict create np $np kp $kp] $mirror]
    dict set core flat $flat
    return $core
}

# summed current of a sized core at a corner over that at tt_27, as simulated (no drift)
proc bias::scale {core corner} {
    set at [equations::remember bias_scale [list $core $corner] {
        set tt [dict replace $corner name tt_27 process tt temp 27]
        expr {[dict get [core_currents $core $corner] sum] / [dict get [core_currents $core $tt] sum]}
    }]
    return $at
}

# ---------------------------------------------------------------- distribution

# the fixed devices of the cell around the core: sum, distribution, levels and start-up
proc bias::fixed_devices {core} {
    set n {device nfet_01v8_lvt l 2 w 10}
    set p [dict get $core pfet]
    set sum [dict get $core sum]
    set ns [dict get $core ns]
    return [dict create \
        MNS  [dict replace $n nf $ns] \
        MND  [dict replace $n nf $ns] \
        MPD  [dict replace $p nf $ns] \
        MPS1 [dict replace $p nf [dict get $sum kp]] \
        MPS2 [dict replace $p nf [dict get $sum kv]] \
        MLA  {device nfet_01v8_lvt l 1 w 1.5 nf 1} \
        MLP  {device pfet_01v8_lvt l 2 w 1.5 nf 1}]
}

# nsum and psum at a corner: the sum's |VGS| and the pfet diode's |VGS| with its current
proc bias::rails {cell corner isum} {
    set devices [dict get $cell devices]
    set vgs_n [diode [dict get $devices MNS] $isum 0 $corner]
    set vdd [dict get $corner vdd]
    set vsg_p 0.5
    for {set k 0} {$k < 6} {incr k} {
        set i_d [current [dict get $devices MND] $vgs_n [expr {$vdd - $vsg_p}] 0 $corner]
        set vsg_p [diode [dict get $devices MPD] $i_d 0 $corner]
    }
    return [dict create nsum $vgs_n vsg_p $vsg_p id $i_d]
}

# current of a feeder at the voltage of its output node (V from vss)
proc bias::feed {cell name node rails corner} {
    set dev [dict get $cell devices $name]
    if {[string match pfet* [dict get $dev device]]} {
        set vds [expr {[dict get $corner vdd] - $node}]
        return [current $dev [dict get $rails vsg_p] [expr {max($vds, 0.05)}] 0 $corner]
    }
    return [current $dev [dict get $rails nsum] [expr {max($node, 0.05)}] 0 $corner]
}

# ---------------------------------------------------------------- levels

# nlev (V): VGS of MLA less VGS of the native follower MNAT, whose current is its sink's less the
# two n-cascode replicas' currents into nlev
proc bias::nlev {cell rails corner {guess 0.22}} {
    set d [dict get $cell devices]
    set vdd [dict get $corner vdd]
    set la [diode [dict get $d MLA] [feed $cell MFLA 0.5 $rails $corner] 0 $corner]
    set lev $guess
    for {set k 0} {$k < 20} {incr k} {
        set into [expr {[feed $cell MFNC 0.8 $rails $corner] + [feed $cell MFBNC 0.75 $rails $corner]}]
        set i_nat [expr {[feed $cell MNLS $lev $rails $corner] - $into}]
        if {$i_nat <= 0} { error "bias: the native follower MNAT carries no current at [dict get $corner name]" }
        set next [expr {$la - [vgs [dict get $d MNAT] $i_nat [expr {$vdd - $lev}] $lev $corner]}]
        if {abs($next - $lev) < 1e-6} { break }
        set lev $next
    }
    return [dict create nlev $next la $la i_nat $i_nat]
}

# plev (V): vdd less VSG of MLP plus VSG of the pfet follower MFP, whose current is its source's
# less the two p-cascode replicas' currents out of plev
proc bias::plev {cell rails corner {guess 0.99}} {
    set d [dict get $cell devices]
    set vdd [dict get $corner vdd]
    set vsg_lp [diode [dict get $d MLP] [feed $cell MNLP 0.6 $rails $corner] 0 $corner]
    set lp [expr {$vdd - $vsg_lp}]
    set lev $guess
    for {set k 0} {$k < 20} {incr k} {
        set out [expr {[feed $cell MSPC 0.5 $rails $corner] + [feed $cell MSBPC 0.5 $rails $corner]}]
        set i_fp [expr {[feed $cell MPLS $lev $rails $corner] - $out}]
        if {$i_fp <= 0} { error "bias: the pfet follower MFP carries no current at [dict get $corner name]" }
        set next [expr {$lp + [vgs [dict get $d MFP] $i_fp $lev [expr {$vdd - $lev}] $corner]}]
        if {abs($next - $lev) < 1e-6} { break }
        set lev $next
    }
    return [dict create plev $next lp $lp i_fp $i_fp]
}

# ---------------------------------------------------------------- lines

# Line voltage (V from vss) of one line: LEVELS holds nlev, plev and the cascode lines already
# found; I is the replica's current. Returns {line V node V}.
proc bias::line {cell name i levels corner} {
    variable stacks
    set vdd [dict get $corner vdd]
    set stack [dict get $stacks $name]
    set d [dict get $cell devices]
    set rep [dict get $d [dict get $stack replica]]
    set p [expr {[sign [dict get $rep device]] < 0}]
    set cas [dict get $stack cascode]
    if {$cas eq ""} {
        # a diode on its level
        set level [dict get $levels [dict get $stack node]]
        if {$p} {
            set v [diode $rep $i [expr {$vdd - $level}] $corner]
            return [dict create line [expr {$level - $v}] node $level]
        }
        set v [diode $rep $i $level $corner]
        return [dict create line [expr {$level + $v}] node $level]
    }
    set cdev [dict get $d $cas]
    set gate [dict get $stack cas]

    # node between replica and cascode, and the replica's gate, solved together
    set node [expr {$p ? $vdd - 0.25 : 0.25}]
    set line [expr {$p ? $vdd - 0.55 : 0.55}]
    for {set k 0} {$k < 40} {incr k} {
        set rep_vds [expr {$p ? $vdd - $node : $node}]
        set vgs_rep [vgs $rep $i [expr {max($rep_vds, 0.05)}] 0 $corner]
        set line_next [expr {$p ? $vdd - $vgs_rep : $vgs_rep}]
        set g [expr {$gate eq "self" ? $line_next : [dict get $levels $gate]}]
        if {$p} {
            set body [expr {[dict exists $cdev body] && [dict get $cdev body] eq "source" ? 0.0 : $vdd - $node}]
            set v [vgs $cdev $i [expr {max($node - $line_next, 0.05)}] $body $corner]
            set node_next [expr {$g + $v}]
        } else {
            set v [vgs $cdev $i [expr {max($line_next - $node, 0.05)}] $node $corner]
            set node_next [expr {$g - $v}]
        }
        if {abs($node_next - $node) < 1e-6 && abs($line_next - $line) < 1e-6} { break }
        set node [expr {($node + $node_next) / 2}]
        set line $line_next
    }
    return [dict create line $line_next node $node_next]
}

# ---------------------------------------------------------------- the amplifier's side

# What each line must do at a corner, from the equation layer's placed design: for a current
# line the biased device {device l w nf}, its design current and its |VDS| and |VSB|; for a
# cascode line the held node (V from vss) and the cascode device with its current, |VDS| and
# |VSB|. need is the line voltage that the amplifier needs (equations::bias_lines).
proc bias::targets {design corner} {
    variable lines
    lassign [equations::placed $design $corner] main
    set vdd [dict get $corner vdd]
    set need [equations::bias_lines $design $corner]
    set stages [dict create main $main]
    foreach which {boost_p boost_n} { dict set stages $which [dict get $main $which stage] }
    set result [dict create]
    foreach {name stage group kind} $lines {
        set st [dict get $stages $stage]
        set out [expr {$stage eq "main" ? [dict get $st vin] : [dict get $st out]}]
        set points [dict get [equations::stage_points $st $corner $out] points]
        set p [dict get $points ${group}1]
        set dev [dict create device [dict get $p device] l [dict get $p l] w [dict get $p w] nf [dict get $p nf]]
        set entry [dict create dev $dev current [dict get $p current] vds [dict get $p vds] vsb [dict get $p vsb] \
                       need [dict get $need $name] kind $kind]
        if {$kind eq "cascode"} {
            # the held node from vss: fold nodes hang from vdd, the mirror drain stands on vss
            set held [expr {$stage eq "boost_n" ? $vdd - [dict get $st vfold] \
                            : $group eq "ncas" ? [dict get $st vmirror] : [dict get $st vfold]}]
            dict set entry held $held
        }
        dict set result $name $entry
    }
    return $result
}

# the held node (V from vss) that a cascode line gives its cascode
proc bias::held {target line corner} {
    set dev [dict get $target dev]
    set i [dict get $target current]
    set vds [dict get $target vds]
    set vdd [dict get $corner vdd]
    if {[sign [dict get $dev device]] < 0} {
        set node [dict get $target held]
        for {set k 0} {$k < 20} {incr k} { set node [expr {$line + [vgs $dev $i $vds [expr {max(0.0, $vdd - $node)}] $corner]}] }
        return $node
    }
    set node [dict get $target held]
    for {set k 0} {$k < 20} {incr k} { set node [expr {$line - [vgs $dev $i $vds $node $corner]}] }
    return $node
}

# the current that a current line gives its device at the device's own VDS and VSB (A)
proc bias::driven {target line corner} {
    set dev [dict get $target dev]
    set vgs [expr {[sign [dict get $dev device]] < 0 ? [dict get $corner vdd] - $line : $line}]
    return [current $dev $vgs [dict get $target vds] [dict get $target vsb] $corner]
}

# ---------------------------------------------------------------- sizing

proc bias::feeder_device {name k} {
    if {[string match MF* $name] || $name eq "MPLS"} { return [dict create device pfet_01v8_lvt l 2 w 10 nf $k] }
    return [dict create device nfet_01v8_lvt l 2 w 10 nf $k]
}

# {line node current} of a line whose feeder's current is taken at the line it gives
proc bias::fed {cell name levels rails corner} {
    variable stacks
    set feeder [dict get $stacks $name feeder]
    set i [feed $cell $feeder 0.6 $rails $corner]
    set r [line $cell $name $i $levels $corner]
    set i [feed $cell $feeder [dict get $r line] $rails $corner]
    set r [line $cell $name $i $levels $corner]
    return [dict replace $r current $i]
}

# the levels with the four cascode lines added
proc bias::with_cascodes {cell levels rails corner} {
    foreach name {bias_pcas bias_ncas bp_cas bn_cas} {
        dict set levels $name [dict get [fed $cell $name $levels $rails $corner] line]
    }
    return $levels
}

# the state of the cell at a corner: rails, levels and every line (V from vss)
proc bias::solve {cell corner isum} {
    variable stacks
    set rails [rails $cell $corner $isum]
    set n [nlev $cell $rails $corner]
    set p [plev $cell $rails $corner]
    set levels [with_cascodes $cell [dict create nlev [dict get $n nlev] plev [dict get $p plev]] $rails $corner]
    set lines [dict create]
    set nodes [dict create]
    foreach name {bias_pcas bias_ncas bp_cas bn_cas bias_tail bias_fold bp_tail bp_fold bn_tail bn_fold} {
        set r [fed $cell $name $levels $rails $corner]
        dict set lines $name [dict get $r line]
        dict set nodes $name [dict get $r node]
    }
    return [dict create rails $rails levels $levels lines $lines nodes $nodes i_nat [dict get $n i_nat] i_fp [dict get $p i_fp]]
}

# the best {error choice} of CHOICES under SCRIPT's error; ties keep the first
proc bias::best {choices script} {
    set best {}
    foreach choice $choices {
        if {[catch {uplevel 1 [list apply [list choice $script] $choice]} error]} { continue }
        if {![string is double -strict $error] || $error != $error} { error "bias: the error of choice $choice is no number: '$error'" }
        if {$best eq "" || $error < [lindex $best 0] - 1e-12} { set best [list $error $choice] }
    }
    if {$best eq ""} { error "bias: no choice of [llength $choices] fits" }
    return $best
}

# {w nf} of every replica tried: the table widths and up to eight fingers
proc bias::replica_choices {} {
    variable replica_widths
    variable replica_fingers
    set list {}
    foreach w $replica_widths { foreach r $replica_fingers { lappend list $w $r } }
    return $list
}

# Feeder fingers to try for a replica of R fingers of 1.5 um: from a third of the count that
# gives it the current density of the device it copies to a third over it, since a narrow
# finger's threshold lies above a wide one's
proc bias::feeders_for {target r unit} {
    set dev [dict get $target dev]
    set density [expr {[dict get $target current] / ([dict get $dev w] * [dict get $dev nf])}]
    set k [expr {$density * 1.5 * $r / $unit}]
    set list {}
    for {set n [expr {max(1, int(floor($k / 3)))}]} {$n <= ceil($k * 4 / 3.0)} {incr n} { lappend list $n }
    return $list
}

# The cheapest choice of {error current choice} rows: the least current among those within
# BOUND of the least error, ties keeping the first
proc bias::cheapest {rows bound} {
    if {[llength $rows] == 0} { error "bias: no choice fits" }
    foreach row $rows {
        lassign $row error current
        if {![string is double -strict $error] || ![string is double -strict $current] || $error != $error || $current != $current} {
            error "bias: a choice's error or current is no number ([lrange $row 0 1])"
        }
    }
    set least [tcl::mathfunc::min {*}[lmap row $rows { lindex $row 0 }]]
    set best {}
    foreach row $rows {
        if {[lindex $row 0] > max($bound, $least)} { continue }
        if {$best eq "" || [lindex $row 1] < [lindex $best 1]} { set best $row }
    }
    return [lindex $best 2]
}

# One cascode line at tt_27: replica fingers and feeder that hold the cascode's node within
# 2 mV of its target, on the least current. For each replica the feeder count is first taken
# from the device's current density, then moved by the node's miss at about 35 mV an e-fold.
proc bias::fit_cascode {cell name target levels corner isum} {
    variable stacks
    set stack [dict get $stacks $name]
    set dev [dict get $target dev]
    set rails [rails $cell $corner $isum]
    set unit [expr {$isum / [dict get $cell devices MNS nf]}]
    set rows {}
    foreach {w r} [replica_choices] {
        set c $cell
        dict set c devices [dict get $stack replica] [dict create device [dict get $dev device] l [dict get $dev l] w $w nf $r]
        set k [expr {max(1, round([lindex [feeders_for $target [expr {$r * $w / 1.5}] $unit] end] * 0.75))}]
        foreach step {1 2} {
            set miss [held_miss $c $name $stack $target $k $levels $rails $corner]
            if {$miss eq ""} { break }
            set k_new [expr {$k * exp(-[lindex $miss 0] * ([sign [dict get $dev device]] < 0 ? -1 : 1) / 0.035)}]
            set k [expr {max(1, round($k_new))}]
        }
        foreach k [lsort -unique -integer [list [expr {max(1, $k - 1)}] $k [expr {$k + 1}]]] {
            set miss [held_miss $c $name $stack $target $k $levels $rails $corner]
            if {$miss eq ""} { continue }
            lappend rows [list [expr {abs([lindex $miss 0])}] [lindex $miss 1] [list $w $r $k]]
        }
    }
    if {[catch {cheapest $rows 0.002} choice]} { error "bias: no replica of $name fits" }
    lassign $choice w r k
    dict set cell devices [dict get $stack replica] [dict create device [dict get $dev device] l [dict get $dev l] w $w nf $r]
    dict set cell devices [dict get $stack feeder] [feeder_device [dict get $stack feeder] $k]
    return $cell
}

# {miss current} of a cascode line whose feeder has K fingers, or "" where it does not solve
proc bias::held_miss {cell name stack target k levels rails corner} {
    dict set cell devices [dict get $stack feeder] [feeder_device [dict get $stack feeder] $k]
    if {[catch {fed $cell $name $levels $rails $corner} r]} { return "" }
    return [list [expr {[held $target [dict get $r line] $corner] - [dict get $target held]}] [dict get $r current]]
}

# One current line at tt_27: replica, cascode and feeder that give the biased device its design
# current within 3 % at its own VDS, on the least current. The cascode's fingers put the
# replica's VDS nearest the device's; the feeder count is moved by the current's miss.
proc bias::fit_current {cell name target cascode levels corner isum} {
    variable stacks
    variable cascode_fingers
    set stack [dict get $stacks $name]
    set dev [dict get $target dev]
    set vdd [dict get $corner vdd]
    set p [expr {[sign [dict get $dev device]] < 0}]
    set want_node [expr {$p ? $vdd - [dict get $target vds] : [dict get $target vds]}]
    set rails [rails $cell $corner $isum]
    set unit [expr {$isum / [dict get $cell devices MNS nf]}]
    set rows {}
    set far {}
    foreach {w r} [replica_choices] {
        set c $cell
        dict set c devices [dict get $stack replica] [dict create device [dict get $dev device] l [dict get $dev l] w $w nf $r]
        set k [expr {max(1, round([lindex [feeders_for $target [expr {$r * $w / 1.5}] $unit] end] * 0.75))}]
        dict set c devices [dict get $stack feeder] [feeder_device [dict get $stack feeder] $k]
        set i [feed $c [dict get $stack feeder] 0.6 $rails $corner]
        set best_node {}
        foreach n $cascode_fingers {
            dict set c devices [dict get $stack cascode] [dict replace $cascode nf $n]
            if {[catch {line $c $name $i $levels $corner} found]} { continue }
            set miss [expr {abs([dict get $found node] - $want_node)}]
            if {$best_node eq "" || $miss < [lindex $best_node 0]} { set best_node [list $miss $n] }
        }
        if {$best_node eq ""} { continue }
        lassign $best_node miss n
        dict set c devices [dict get $stack cascode] [dict replace $cascode nf $n]
        foreach step {1 2} {
            set got [current_miss $c $name $stack $target $k $levels $rails $corner]
            if {$got eq ""} { break }
            set k [expr {max(1, round($k / [lindex $got 0]))}]
        }
        foreach k [lsort -unique -integer [list [expr {max(1, $k - 1)}] $k [expr {$k + 1}]]] {
            set got [current_miss $c $name $stack $target $k $levels $rails $corner]
            if {$got eq ""} { continue }
            set row [list [expr {abs([lindex $got 0] - 1)}] [lindex $got 1] [list $w $r $k $n]]
            if {$miss <= 0.04} { lappend rows $row } else { lappend far $row }
        }
    }
    # a replica whose VDS cannot come within 40 mV of the device's is taken only where none can
    if {[llength $rows] == 0} { set rows $far }
    if {[catch {cheapest $rows 0.03} choice]} { error "bias: no replica of $name fits" }
    lassign $choice w r k n
    dict set cell devices [dict get $stack replica] [dict create device [dict get $dev device] l [dict get $dev l] w $w nf $r]
    dict set cell devices [dict get $stack feeder] [feeder_device [dict get $stack feeder] $k]
    dict set cell devices [dict get $stack cascode] [dict replace $cascode nf $n]
    return $cell
}

# {ratio current}: the device's current over its design current with the feeder at K fingers,
# and the feeder's current, or "" where the stack does not solve
proc bias::current_miss {cell name stack target k levels rails corner} {
    dict set cell devices [dict get $stack feeder] [feeder_device [dict get $stack feeder] $k]
    if {[catch {fed $cell $name $levels $rails $corner} r]} { return "" }
    return [list [expr {[driven $target [dict get $r line] $corner] / [dict get $target current]}] [dict get $r current]]
}

# the replica cascode of each current line: the device that its stack copies
proc bias::cascodes {design} {
    set pcas [dict get $design main pcas]
    set bp [dict get $design boost_p]
    set bn [dict get $design boost_n]
    return [dict create \
        bias_tail {device nfet_01v8_lvt l 0.5 w 10 nf 1} \
        bias_fold [dict create device [dict get $pcas device] l [dict get $pcas l] w 1.5 nf 1] \
        bp_tail   [dict create device [dict get $bp pair device] l [dict get $bp pair l] w 1.5 nf 1] \
        bp_fold   [dict create device [dict get $bp pcas device] l [dict get $bp pcas l] w 1.5 nf 1] \
        bn_tail   [dict create device [dict get $bn pair device] l [dict get $bn pair l] w 1.5 nf 1 body source] \
        bn_fold   [dict create device [dict get $bn pcas device] l [dict get $bn pcas l] w 1.5 nf 1]]
}

# A follower's own feeder fingers: at least half as many as those of the replicas on its level,
# so that the follower's current is no small difference of larger ones
proc bias::level_counts {replicas} {
    return [lsort -unique -integer [lmap f {0.5 0.75 1.0 1.5 2.0} { expr {max(2, round($replicas * $f))} }]]
}

# the sinks under nlev and the source over plev: the follower's own fingers and those of the
# replicas that stand on the level
proc bias::level_feeders {cell} {
    set d [dict get $cell devices]
    set into [expr {[dict get $d MFNC nf] + [dict get $d MFBNC nf]}]
    set out [expr {[dict get $d MSPC nf] + [dict get $d MSBPC nf]}]
    dict set cell devices MNLS [feeder_device MNLS [expr {[dict get $cell k_nat] + $into}]]
    dict set cell devices MPLS [feeder_device MPLS [expr {[dict get $cell k_fp] + $out}]]
    return $cell
}

# The levels at tt_27: MLA's fingers and the native follower's fingers and current for nlev on
# the mirror drain, and MLP's length and the pfet follower's fingers and current for plev on the
# fold node.
proc bias::fit_levels {cell targets corner isum} {
    set rails [rails $cell $corner $isum]
    set want_n [dict get $targets bias_ncas held]
    set want_p [dict get $targets bias_pcas held]
    set into [expr {[dict get $cell devices MFNC nf] + [dict get $cell devices MFBNC nf]}]
    set out [expr {[dict get $cell devices MSPC nf] + [dict get $cell devices MSBPC nf]}]
    set choices {}
    foreach m {1 2 4 8} { foreach nf {1 2} { foreach k [level_counts $into] { lappend choices [list $m $nf $k] } } }
    lassign [best $choices {
        upvar 1 cell cell rails rails corner corner want_n want_n into into
        lassign $choice m nf k
        set c $cell
        dict set c devices MLA [dict create device nfet_01v8_lvt l 1 w 10 nf $m]
        dict set c devices MNAT [dict create device nfet_03v3_nvt l 0.9 w 0.55 nf $nf]
        dict set c devices MNLS [bias::feeder_device MNLS [expr {$k + $into}]]
        expr {abs([dict get [bias::nlev $c $rails $corner $want_n] nlev] - $want_n) + 1e-5 * ($m + $nf + $k)}
    }] - choice
    lassign $choice m nf k
    dict set cell devices MLA [dict create device nfet_01v8_lvt l 1 w 10 nf $m]
    dict set cell devices MNAT [dict create device nfet_03v3_nvt l 0.9 w 0.55 nf $nf]
    dict set cell k_nat $k
    set choices {}
    foreach l {1 2 4} { foreach nf {1 2 4 8 16} { foreach k [level_counts $out] { lappend choices [list $l $nf $k] } } }
    lassign [best $choices {
        upvar 1 cell cell rails rails corner corner want_p want_p out out
        lassign $choice l nf k
        set c $cell
        dict set c devices MLP [dict create device pfet_01v8_lvt l $l w 1.5 nf 1]
        dict set c devices MFP [dict create device pfet_01v8_lvt l 0.5 w 10 nf $nf]
        dict set c devices MPLS [bias::feeder_device MPLS [expr {$k + $out}]]
        expr {abs([dict get [bias::plev $c $rails $corner $want_p] plev] - $want_p) + 1e-5 * ($nf + $k)}
    }] - choice
    lassign $choice l nf k
    dict set cell devices MLP [dict create device pfet_01v8_lvt l $l w 1.5 nf 1]
    dict set cell devices MFP [dict create device pfet_01v8_lvt l 0.5 w 10 nf $nf]
    dict set cell k_fp $k
    set cell [level_feeders $cell]
    return $cell
}

# The whole cell at tt_27 for a sized amplifier: levels on their targets with the cascode lines
# that stand on them, then the current lines. Returns the design's bias group with its devices.
proc bias::size_cell {design tt27} {
    set core [dict get $design bias core]
    set isum [dict get [core_currents $core $tt27] sum]
    dict set core ns [expr {max(1, round($isum / [dict get $core unit]))}]
    set isum [dict get [core_currents $core $tt27] sum]
    set cell [dict create core $core devices [fixed_devices $core]]
    dict set cell devices MFLA [feeder_device MFLA 2]
    dict set cell devices MNLP [feeder_device MNLP 2]
    dict set cell devices MNAT {device nfet_03v3_nvt l 0.9 w 0.55 nf 1}
    dict set cell devices MFP  {device pfet_01v8_lvt l 0.5 w 10 nf 4}
    dict set cell k_nat 2
    dict set cell k_fp 2
    foreach name {MFNC MFBNC MSPC MSBPC} { dict set cell devices $name [feeder_device $name 1] }
    set targets [targets $design $tt27]

    # cascode lines on ideal levels, then the levels and the cascode lines on the levels found,
    # which move as the replicas' currents into the levels move
    set levels [dict create nlev [dict get $targets bias_ncas held] plev [dict get $targets bias_pcas held]]
    foreach name {bias_pcas bias_ncas bp_cas bn_cas} {
        set cell [level_feeders [fit_cascode [level_feeders $cell] $name [dict get $targets $name] $levels $tt27 $isum]]
    }
    foreach pass {1 2 3} {
        set cell [fit_levels $cell $targets $tt27 $isum]
        set levels [dict get [solve_levels $cell $tt27 $isum] levels]
        foreach name {bias_pcas bias_ncas bp_cas bn_cas} {
            set cell [level_feeders [fit_cascode $cell $name [dict get $targets $name] $levels $tt27 $isum]]
        }
    }
    set rails [rails $cell $tt27 $isum]
    set levels [with_cascodes $cell [dict get [solve_levels $cell $tt27 $isum] levels] $rails $tt27]

    # current lines
    set cascodes [cascodes $design]
    foreach name {bias_tail bias_fold bp_tail bp_fold bn_tail bn_fold} {
        set cell [fit_current $cell $name [dict get $targets $name] [dict get $cascodes $name] $levels $tt27 $isum]
    }

    # start-up: sense pfets of twice and four times each loop's diode, native pull-downs,
    # injecting pfets
    # The injecting pfets take L 1 um: at L 0.5 um one leaks 85 nA at fs_85 with its gate on its
    # source, which M6, on a quarter of R6's current, reads as a rise of VGS6. A longer one leaks
    # less but must have its gate pulled further down before it starts a dead loop.
    set p [dict get $core pfet]
    set np [dict get $core sum np]
    dict set cell devices MSP1 [dict replace $p nf [expr {2 * $np}]]
    dict set cell devices MSP2 [dict replace $p nf [expr {4 * [dict get $core sum nv]}]]
    foreach name {MSD1a MSD1b MSD1c MSD2a MSD2b MSD2c} {
        dict set cell devices $name {device nfet_03v3_nvt l 0.9 w 0.55 nf 1}
    }
    dict set cell devices MST1 {device pfet_01v8_lvt l 1 w 1.5 nf 1}
    dict set cell devices MST2 {device pfet_01v8_lvt l 1 w 1.5 nf 1}
    return $cell
}

# rails and levels only
proc bias::solve_levels {cell corner isum} {
    set rails [rails $cell $corner $isum]
    set n [nlev $cell $rails $corner]
    set p [plev $cell $rails $corner]
    return [dict create rails $rails levels [dict create nlev [dict get $n nlev] plev [dict get $p plev]]]
}

# ---------------------------------------------------------------- prediction

# The cell at a corner: summed current (A, as simulated, and with the drift restored), every
# line (V), and what each line gives its device: the current of a current line and the held node
# of a cascode line, beside the design's.
proc bias::predict {design corner} {
    variable lines
    set cell [dict get $design bias]
    set core [dict get $cell core]
    set isum [dict get [core_currents $core $corner] sum]
    set drift [dict get [core_currents $core $corner 1] sum]
    set state [solve $cell $corner $isum]
    set targets [targets $design $corner]
    set gives [dict create]
    foreach {name stage group kind} $lines {
        set t [dict get $targets $name]
        set line [dict get $state lines $name]
        if {$kind eq "cascode"} {
            dict set gives $name [dict create held [held $t $line $corner] want [dict get $t held]]
        } else {
            dict set gives $name [dict create current [driven $t $line $corner] want [dict get $t current]]
        }
    }
    return [dict create isum $isum isum_drift $drift lines [dict get $state lines] need \
                [dict map {name t} $targets { dict get $t need }] gives $gives levels [dict get $state levels] \
                supply [supply $cell $state $corner $isum]]
}

# Current from vdd (A): every branch that a pfet or the native follower draws from vdd and the
# two core loops. The start-up's pull-downs (40 nA at tt_27, 0.4 uA at sf_85) are left out.
proc bias::supply {cell state corner isum} {
    set core [dict get $cell core]
    set c [core_currents $core $corner]
    set rails [dict get $state rails]
    set total [expr {2 * [dict get $c ptat] + (1 + [dict get $c m6]) * [dict get $c vgs] + $isum + [dict get $rails id]}]
    set lines [dict get $state lines]
    foreach {name node} [list MFLA 0.5 MFNC [dict get $lines bias_ncas] MFBNC [dict get $lines bn_cas] \
                             MFNF [dict get $lines bn_fold] MFT [dict get $lines bias_tail] MFBT [dict get $lines bp_tail] \
                             MSF [dict get $lines bias_fold] MSBF [dict get $lines bp_fold] MSNT [dict get $lines bn_tail] \
                             MNLP 0.6 MPLS [dict get $state levels plev]] {
        set total [expr {$total + [feed $cell $name $node $rails $corner]}]
    }
    set total [expr {$total + [dict get $state i_nat]}]
    return $total
}

# ---------------------------------------------------------------- schematic

# every instance of readout_bias with its size {L W nf model}, {L model} for a segment or
# {W L model} for the plate CC6
proc bias::schematic_sizes {cell} {
    set core [dict get $cell core]
    set devices [dict get $cell devices]
    set ptat [dict get $core ptat]
    set vgs [dict get $core vgs]
    set p [dict get $core pfet]
    set np [dict get $core sum np]
    dict set devices MP1 [dict replace $p nf $np]
    dict set devices MP2 [dict replace $p nf $np]
    dict set devices M3  [dict create device [dict get $ptat device] l [dict get $ptat l] w [dict get $ptat w] nf [dict get $ptat a3]]
    dict set devices M4  [dict create device [dict get $ptat device] l [dict get $ptat l] w [dict get $ptat w] nf [dict get $ptat a4]]
    dict set devices MP6 [dict replace $p nf [dict get $core sum n6]]
    dict set devices MP7 [dict replace $p nf [dict get $core sum nv]]
    dict set devices M6  [dict create device [dict get $vgs device] l [dict get $vgs l] w [dict get $vgs w] nf [dict get $vgs a6]]
    dict set devices M7  [dict get $core follower]
    set sizes [dict create]
    dict for {name dev} $devices {
        dict set sizes $name [readout::mos_sizes [dict remove $dev body]]
    }
    set cc6 [dict get $core cc6]
    dict set sizes CC6 [list W [readout::number [dict get $cc6 w]] L [readout::number [dict get $cc6 l]] model cap_mim_m3_1]
    set letters abcdefghijklmnopqrstuvwxyz
    foreach {chain key} {R1 r1 R6 r6} {
        set res [dict get $core $key]
        if {[dict get $res parallel] != 1} { error "bias: the schematic draws $chain in series only" }
        for {set k 0} {$k < [dict get $res series]} {incr k} {
            dict set sizes $chain[string index $letters $k] \
                [list L [readout::number [dict get $res length]] model res_xhigh_po_[dict get $res width]]
        }
    }
    return $sizes
}
