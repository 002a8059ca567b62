# ------------------------------------------------------------------------------
# draw.test    drawn read-out cells against the equation layer
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/equations.tcl
source tcl/xschem.tcl
source tcl/netlist.tcl
equations::tables build/tables
source design/readout/paper.tcl
set cases tests/cases/draw
set work [file join $root build test-draw]
file delete -force $work
file mkdir $work
source $cases/connections.tcl

set generator design/readout/draw.tcl
set cells {readout_pair readout_boost_p readout_boost_n readout_ota}
set tt27 [equations::corner tt_27 tt 27 1.2]

# ---------------------------------------------------------------- helpers

# {exit-status output} of one run of the generator
proc draw_run {args} {
    set status 0
    if {[catch {exec tclsh $::generator {*}$args 2>@1} out options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

proc read_text {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# Subcircuits of a netlist as {cell {pins P devices {NAME {model nodes}}}}, from read_subckts,
# the names in upper case
proc read_cells {path} {
    return [dict map {cell body} [read_subckts $path] {
        dict replace $body devices [dict map {name device} [dict get $body devices] {
            list [dict get $device model] [dict get $device nodes]
        }]
    }]
}

# devices of a cell with those of its project cells one level down, as INSTANCE/DEVICE on the
# outer nets; a net inside an instance is INSTANCE/NET
proc flatten {cells top} {
    set flat [dict create]
    dict for {name device} [dict get $cells $top devices] {
        lassign $device model nodes
        if {![dict exists $cells $model]} {
            dict set flat $name $device
            continue
        }
        set outer [dict create]
        foreach pin [dict get $cells $model pins] node $nodes { dict set outer $pin $node }
        dict for {inner device} [dict get $cells $model devices] {
            lassign $device model nodes
            dict set flat $name/$inner [list $model [lmap node $nodes {
                expr {[dict exists $outer $node] ? [dict get $outer $node] : "$name/$node"}
            }]]
        }
    }
    return $flat
}

# Mismatches of DEVICES against the stage's terminals in the equation layer. POINTS names the
# device of each point and NODES the net of each node of the network; the driven column is
# inp, or the tail or fold bias line. A node is its net; a grounded drain, source or bulk is on
# the device's own rail, and a grounded gate is on none of the network's nets.
proc against_terminals {devices stage points nodes closed driven} {
    set terminals [equations::terminals $stage $closed $driven]
    dict set nodes inp [dict get {inp inp tail bias_tail fold bias_fold} $driven]
    set live {}
    dict for {point terms} $terminals {
        foreach node $terms {
            if {$node ne "0"} { lappend live [dict get $nodes $node] }
        }
    }
    set wrong {}
    if {[lsort [dict keys $terminals]] ne [lsort [dict keys $points]]} {
        lappend wrong "points [lsort [dict keys $terminals]] of the network"
    }
    dict for {point terms} $terminals {
        lassign [dict get $devices [dict get $points $point]] model nets
        set rail [expr {[string match *nfet* $model] ? "vss" : "vdd"}]
        foreach node $terms net $nets position {d g s b} {
            if {$node ne "0"} {
                set ok [expr {$net eq [dict get $nodes $node]}]
            } elseif {$position eq "g"} {
                set ok [expr {$net ni $live}]
            } else {
                set ok [expr {$net eq $rail}]
            }
            if {!$ok} { lappend wrong "$point [dict get $points $point] $position on $net, network node $node" }
        }
    }
    return $wrong
}

# the devices of the network's points in each drawn cell, and the net of each network node
set ota_points {
    pair1 XPAIR/XM1 pair2 XPAIR/XM2 tail1 XMT1 tail2 XMT2 fold1 XMF1 fold2 XMF2
    pcas1 XMPC1 pcas2 XMPC2 ncas1 XMNC1 ncas2 XMNC2 mirror1 XMM1 mirror2 XMM2
}
set ota_nodes {s1 s1 s2 s2 f1 f1 f2 f2 d1 d1 out out m1 m1 m2 m2 gp gp gn gn inn inn}
set booster_points {
    pair1 XM1 pair2 XM2 tail1 XMT1 tail2 XMT2 fold1 XMF1 fold2 XMF2
    pcas1 XMC1 pcas2 XMC2 mirror1 XMM1 mirror2 XMM2
}
set booster_nodes {s1 s f1 f1 f2 f2 d1 d1 out out inn inn}

# every network the equation layer solves: the open one driven at inp or at a bias line, and
# the closed one
set networks {{0 inp} {0 tail} {0 fold} {1 inp}}

# devices of a connection table in the netlist's names, as {model nodes}
proc table_devices {table} {
    set devices [dict create]
    dict for {name row} $table {
        set rest [lassign $row kind]
        if {[string match x* $name]} {
            dict set devices [string toupper $name] [list $kind $rest]
        } elseif {$kind eq "cap"} {
            dict set devices X$name [list sky130_fd_pr__cap_mim_m3_1 $rest]
        } else {
            dict set devices X$name [list sky130_fd_pr__${kind}_01v8_lvt $rest]
        }
    }
    return $devices
}

# Booster LETTER of boost_kit.sp in the cell's names: XBP1 is M1, XBPP1 the cascode MC1, the
# nodes bpf1 and the like are the cell's own, and the inputs, output and bias lines its ports.
proc kit_booster {letter} {
    set prefix b[string tolower $letter]
    set ports [dict get {P {f2 inn gp2 out} N {m2 inn gn2 out}} $letter]
    dict set ports ${prefix}gi inp
    dict set ports ${prefix}vt bias_tail
    dict set ports ${prefix}vf bias_fold
    dict set ports ${prefix}vp bias_cas
    dict set ports 0 vss
    dict set ports vdd vdd
    set devices [dict create]
    foreach line [split [read_text tests/cases/equations/boost_kit.sp] \n] {
        if {![regexp "^XB$letter\(\\S*\)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $line -> suffix d g s b model]} {
            continue
        }
        set nets [lmap node [list $d $g $s $b] {
            if {[dict exists $ports $node]} {
                dict get $ports $node
            } elseif {[string match $prefix* $node]} {
                string range $node 2 end
            } else {
                error "boost_kit.sp: XB$letter$suffix has node $node of no port"
            }
        }]
        dict set devices XM[string map {P C} $suffix] [list $model $nets]
    }
    return $devices
}

# dict compared entry by entry, whatever the order
proc same_dict {a b} {
    expr {[lsort -stride 2 -index 0 $a] eq [lsort -stride 2 -index 0 $b]}
}

# ---------------------------------------------------------------- drawing and netlists

test draw-files {the generator writes each cell's schematic and symbol} -body {
    set run [draw_run --parallel 4 --res-width 5p73 --out $work]
    list $run [lsort [glob -tails -directory $work *.sch *.sym]]
} -result {{0 {}} {readout_bias.sch readout_bias.sym readout_boost_n.sch readout_boost_n.sym readout_boost_p.sch readout_boost_p.sym readout_ota.sch readout_ota.sym readout_pair.sch readout_pair.sym}}

set netlists [dict create]
foreach cell $cells {
    dict set netlists $cell [read_cells [xschem::netlist [file join $work $cell.sch] [file join $work netlist]]]
}
set ota [dict get $netlists readout_ota]

test netlist-hierarchy {the amplifier's netlist holds its own subcircuit and those of its three cells} -body {
    lsort [dict keys $ota]
} -result {readout_boost_n readout_boost_p readout_ota readout_pair}

test netlist-pins {every subcircuit's pins come in its ports' order} -body {
    lmap cell $cells { dict get $ota $cell pins }
} -result {{inp inn d1 d2 s1 s2 vss} {inp inn out bias_tail bias_fold bias_cas vdd vss} {inp inn out bias_tail bias_fold bias_cas vdd vss} {inp inn out bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas vdd vss}}

test netlist-cells-alone {each cell netlisted alone gives the same subcircuit as inside the amplifier} -body {
    lmap cell $cells {
        expr {[dict get $netlists $cell $cell] eq [dict get $ota $cell]}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------- connection tables

foreach cell {readout_boost_p readout_boost_n readout_ota} {
    test table-$cell "every instance of $cell is on the nets of its connection table" -body {
        set drawn [dict get $netlists $cell $cell devices]
        list [same_dict $drawn [table_devices [dict get $connections $cell]]] [lsort [dict keys $drawn]]
    } -result [list 1 [lsort [dict keys [table_devices [dict get $connections $cell]]]]]
}

test table-pair-in-ota {the pair's devices reach the amplifier's nets through xpair} -body {
    set flat [flatten $ota readout_ota]
    lmap name {XPAIR/XM1 XPAIR/XM2 XPAIR/XMD1 XPAIR/XR1A XPAIR/XR2A} { lindex [dict get $flat $name] 1 }
} -result {{f1 inp s1 vss} {f2 inn s2 vss} {vss vss vss vss} {XPAIR/sm s1 vss} {s2 XPAIR/sm vss}}

# ---------------------------------------------------------------- equation layer

lassign [equations::placed $paper $tt27] main
set flat [flatten $ota readout_ota]

foreach network $networks {
    lassign $network closed driven
    test terminals-ota-$driven-$closed "the amplifier's devices are on the network's nodes (closed $closed, driven $driven)" -body {
        against_terminals $flat $main $ota_points $ota_nodes $closed $driven
    } -result {}
    foreach which {boost_p boost_n} {
        test terminals-$which-$driven-$closed "readout_$which's devices are on its own network's nodes (closed $closed, driven $driven)" -body {
            against_terminals [dict get $netlists readout_$which readout_$which devices] [dict get $main $which stage] \
                $booster_points $booster_nodes $closed $driven
        } -result {}
    }
}

test terminals-boost-body {booster N's pair has its body on its source in the equation layer as in the cell} -body {
    list [lindex [dict get [equations::terminals [dict get $main boost_n stage]] pair1] 3] \
         [lindex [dict get $netlists readout_boost_n readout_boost_n devices XM1] 1 3]
} -result {s1 s}

# A booster drives its gate to its gain times the reference (the diode side's node) minus the
# held node, so its input inp takes the reference and inn the held node.
test booster-sense {xbp and xbn take the network's reference on inp, its held node on inn and drive its gate} -body {
    set op [equations::stage_points $main $tt27 [dict get $main vin]]
    set boosters [lindex [equations::network $op $main $tt27 0] 3]
    lmap booster $boosters {
        lassign $booster which gate reference held
        set instance [dict get {boost_p XBP boost_n XBN} $which]
        list $which [expr {[lrange [lindex [dict get $ota readout_ota devices $instance] 1] 0 2] eq [list $reference $held $gate]}]
    }
} -result {{boost_p 1} {boost_n 1}}

foreach letter {P N} {
    set cell readout_boost_[string tolower $letter]
    test boost-kit-$letter "$cell is booster $letter of the equation checks' boost_kit.sp, device by device" -body {
        set kit [kit_booster $letter]
        list [dict size $kit] [same_dict [dict get $netlists $cell $cell devices] $kit]
    } -result {10 1}
}

# ---------------------------------------------------------------- symbols beside the schematic

test netlist-copy {a copy in another folder is netlisted from its own cells, sized there by xschem} -body {
    set copy [file join $work copy]
    file mkdir $copy
    foreach cell $cells {
        file copy [file join $work $cell.sch] [file join $work $cell.sym] $copy
    }
    xschem::write [file join $work readout_pair.sch] {M1 W 40 M2 W 40} [file join $copy readout_pair.sch]
    set spice [xschem::netlist [file join $copy readout_ota.sch] [file join $copy netlist]]
    set text [read_text $spice]
    set folders [lmap {- path} [regexp -all -inline -line {^\*\* sch_path: (\S+)$} $text] { file dirname $path }]
    list [llength $folders] [expr {[lsort -unique $folders] eq [list $copy]}] [regexp -all -line {^XM[12] .* W=40 nf=1 } $text]
} -result {4 1 2}

# xschem's exit status after a missing symbol follows what it read last (1 with the drawing
# before the compensation capacitors, 0 with them at its end), so the netlist's markers are read.
test netlist-no-library-path {without the folder on the library path xschem misses the three cells' symbols and marks
        them in the netlist} -body {
    set dir [file join $work plain]
    file mkdir $dir
    catch {exec xschem -n -s -q -x --rcfile $xschem::rc --tcl {set top_is_subckt 1; set undo_type memory} \
               -o $dir -N readout_ota.spice [file join $work readout_ota.sch] </dev/null 2>@1}
    regexp -all -line {IS MISSING} [read_text [file join $dir readout_ota.spice]]
} -result 3

# ---------------------------------------------------------------- bias cell

set bias_cell [dict get [read_cells [xschem::netlist [file join $work readout_bias.sch] [file join $work netlist]]] readout_bias]

test bias-pins {the bias cell's pins are the supplies and the amplifier's ten lines, in the symbol's order} -body {
    dict get $bias_cell pins
} -result {vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}

# Each line of tcl/bias.tcl's stacks: the replica's gate is the line, its feeder's drain is the
# line, and a current line's replica hangs under its cascode on the stack's node.
foreach {line stack} $bias::stacks {
    test bias-stack-$line "the line $line is drawn as tcl/bias.tcl's stack describes it" -body {
        set d [dict get $bias_cell devices]
        lassign [lindex [dict get $d X[dict get $stack replica]] 1] rd rg rs
        lassign [lindex [dict get $d X[dict get $stack feeder]] 1] fd
        set found [list [expr {$rg eq $line}] [expr {$fd eq $line}]]
        if {[dict get $stack cascode] ne ""} {
            lassign [lindex [dict get $d X[dict get $stack cascode]] 1] cd cg cs
            lappend found [expr {$cd eq $line && $cs eq $rd && $rd eq [dict get $stack node]}]
            set gate [dict get $stack cas]
            lappend found [expr {$cg eq ($gate eq "self" ? $line : $gate)}]
        } else {
            lappend found [expr {$rd eq $line && $rs eq [dict get $stack node]}] 1
        }
        set found
    } -result {1 1 1 1}
}

test bias-startup {each start-up injects into its own loop and senses that loop's pfet gate} -body {
    set d [dict get $bias_cell devices]
    lmap name {XMSP1 XMST1 XMSP2 XMST2} { lrange [lindex [dict get $d $name] 1] 0 1 }
} -result {{su1 pa} {n1 su1} {su2 pb} {d6 su2}}

test refuse-series-zero {a resistor chain of no segment is refused} -body {
    draw_run --parallel 4 --res-width 5p73 --ptat-series 0 --out [file join $work never]
} -result {1 {draw.tcl: R1: series count '0' is no whole number from 1 to 26}}

# ---------------------------------------------------------------- refusals

test refuse-parallel-zero {no parallel segments is refused} -body {
    draw_run --parallel 0 --res-width 5p73 --out [file join $work never]
} -result {1 {draw.tcl: parallel count '0' is no whole number from 1 to 26}}

test refuse-parallel-word {a parallel count that is no number is refused} -body {
    draw_run --parallel four --res-width 5p73 --out [file join $work never]
} -result {1 {draw.tcl: parallel count 'four' is no whole number from 1 to 26}}

test refuse-res-width {a resistor width that is no kit width is refused} -body {
    draw_run --parallel 4 --res-width 5.73 --out [file join $work never]
} -result {1 {draw.tcl: resistor width '5.73' is no kit width such as 5p73}}

test refuse-option {an unknown option is refused} -body {
    draw_run --parallel 4 --res-width 5p73 --colour red --out [file join $work never]
} -result {1 {draw.tcl: unknown option '--colour'}}

test refuse-no-out {a run without --out is refused} -body {
    draw_run --parallel 4 --res-width 5p73
} -result {1 {draw.tcl: --out is needed}}

test refuse-writes-nothing {no refused run leaves a folder behind} -body {
    file exists [file join $work never]
} -result 0

cleanupTests
