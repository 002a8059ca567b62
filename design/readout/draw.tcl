# ------------------------------------------------------------------------------
# draw.tcl    topology of the read-out schematics and symbols
# ------------------------------------------------------------------------------
# Usage: tclsh design/readout/draw.tcl --parallel P --res-width 5p73 [--ptat-series N] [--vgs-series N] --out DIR
#
# Every device is placed with the kit symbol's own default size; tcl/sizer.tcl size --write
# then sets each size through xschem. Nets are joined by labels on the pins, so no wire is drawn.
package require Tcl 8.6

namespace eval draw {
    variable version {v {xschem version=3.4.7 file_version=1.2}}

    # pin offsets of the kit symbols, unrotated
    variable pins {
        nfet  {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet  {D {20 30}  G {-20 0} S {20 -30} B {20 0}}
        res   {P {0 -30} M {0 30} B {-20 0}}
        cap   {c0 {0 -30} c1 {0 30}}
    }

    # kit default sizes, which the sizer replaces
    variable mos_template {L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}

    variable labels 0
}

# ---------------------------------------------------------------- records

proc draw::reset {} {
    variable labels
    set labels 0
}

# a net label on one pin point
proc draw::label {x y net} {
    variable labels
    incr labels
    return "C {lab_pin.sym} $x $y 0 0 {name=l$labels sig_type=std_logic lab=$net}\n"
}

# an instance with a label on each of its pins
proc draw::instance {symbol kind x y properties nets} {
    variable pins
    set text "C {$symbol} $x $y 0 0 {$properties}\n"
    foreach {pin offset} [dict get $pins $kind] {
        if {![dict exists $nets $pin]} { error "$symbol at $x $y: pin $pin has no net" }
        lassign $offset dx dy
        append text [label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin]]
    }
    return $text
}

# a kit transistor: device nfet_01v8_lvt or pfet_01v8_lvt, nets d g s b
proc draw::mos {name device x y d g s b} {
    variable mos_template
    set kind [string range $device 0 3]
    if {$kind ni {nfet pfet}} { error "device $device is no nfet or pfet" }
    set properties "name=$name\n$mos_template\nmodel=$device\nspiceprefix=X\n"
    return [instance sky130_fd_pr/$device.sym $kind $x $y $properties [dict create D $d G $g S $s B $b]]
}

# a res_xhigh_po segment of a kit width (5p73) between nets p and m, body on b
proc draw::resistor {name width x y p m b} {
    if {![regexp {^[0-9]p[0-9]+$} $width]} { error "resistor width '$width' is no kit width such as 5p73" }
    set properties "name=$name\nL=5.73\nmodel=res_xhigh_po_$width\nspiceprefix=X\nmult=1"
    return [instance sky130_fd_pr/res_xhigh_po_$width.sym res $x $y $properties [dict create P $p M $m B $b]]
}

# a cap_mim_m3_1 plate between nets c0 (the top plate) and c1 (the bottom plate)
proc draw::capacitor {name x y c0 c1} {
    set properties "name=$name\nmodel=cap_mim_m3_1\nW=1\nL=1\nMF=1\nspiceprefix=X"
    return [instance sky130_fd_pr/cap_mim_m3_1.sym cap $x $y $properties [dict create c0 $c0 c1 $c1]]
}

# A cell instance of the project's own symbol, nets in the symbol's pin order. xschem in batch
# finds such a symbol beside the schematic only when that folder is on its XSCHEM_LIBRARY_PATH
# (or is the working folder), so the netlist run appends it.
proc draw::cell {name cellname x y pins nets} {
    set text "C {$cellname.sym} $x $y 0 0 {name=$name}\n"
    foreach pin $pins {
        lassign $pin pinname dir px py
        if {![dict exists $nets $pinname]} { error "$name: pin $pinname has no net" }
        append text [label [expr {$x + $px}] [expr {$y + $py}] [dict get $nets $pinname]]
    }
    return $text
}

# schematic ports: {name dir} with dir in, out or inout
proc draw::ports {x y pins} {
    set text ""
    set index 0
    foreach pin $pins {
        lassign $pin name dir
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        append text "C {$symbol} $x [expr {$y + 40 * $index}] 0 0 {name=p[incr index] lab=$name}\n"
    }
    return $text
}

# a note under the drawing
proc draw::note {x y text} {
    return "T {$text} $x $y 0 0 0.3 0.3 {}\n"
}

proc draw::schematic {body} {
    variable version
    return "$version\nG {}\nK {}\nV {}\nS {}\nE {}\n$body"
}

# A symbol with its pins on two sides, inputs left and the rest right. The pins are written in
# the ports' order, which xschem keeps in the subcircuit's pin list. Returns {text pins}, pins as
# {name dir x y} in order.
proc draw::symbol {cellname ports} {
    variable version

    # pin places
    set count [dict create left 0 right 0]
    set pins {}
    foreach p $ports {
        lassign $p name dir
        set side [expr {$dir eq "in" ? "left" : "right"}]
        set px [expr {$side eq "left" ? -100 : 100}]
        lappend pins [list $name $dir $px [expr {20 * [dict get $count $side]}]]
        dict incr count $side
    }
    set rows [expr {max([dict get $count left], [dict get $count right])}]
    set height [expr {20 * $rows + 20}]

    set text "$version\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "P 4 5 -80 -20 80 -20 80 $height -80 $height -80 -20 {}\n"
    foreach pin $pins {
        lassign $pin name dir px py
        set sign [expr {$px < 0 ? -1 : 1}]
        set inner [expr {$sign * 80}]
        append text "L 4 $px $py $inner $py {}\n"
        append text "B 5 [expr {$px - 2.5}] [expr {$py - 2.5}] [expr {$px + 2.5}] [expr {$py + 2.5}] {name=$name dir=$dir}\n"
        set anchor [expr {$sign < 0 ? 0 : 1}]
        append text "T {$name} [expr {$inner - $sign * 5}] [expr {$py - 6}] 0 $anchor 0.2 0.2 {}\n"
    }
    append text "T {@symname} 0 [expr {$height - 10}] 0 0 0.25 0.25 {hcenter=true}\nT {@name} 0 -34 0 0 0.2 0.2 {hcenter=true}\n"
    return [list $text $pins]
}

# ---------------------------------------------------------------- readout_pair

# ports of the pair, in the order of its layout's labels
set draw::pair_ports {{inp in} {inn in} {d1 inout} {d2 inout} {s1 inout} {s2 inout} {vss inout}}

# Input pair, dummies and the degeneration: PARALLEL segments from s1 to sm (R1) and as many
# from sm to s2 (R2).
proc draw::pair {parallel width} {
    variable pair_ports
    if {![string is integer -strict $parallel] || $parallel < 1 || $parallel > 26} {
        error "parallel count '$parallel' is no whole number from 1 to 26"
    }
    reset
    set body ""

    # pair and dummies
    append body [mos M1  nfet_01v8_lvt 100 0 d1  inp s1  vss]
    append body [mos M2  nfet_01v8_lvt 300 0 d2  inn s2  vss]
    append body [mos MD1 nfet_01v8_lvt 500 0 vss vss vss vss]
    append body [mos MD2 nfet_01v8_lvt 700 0 vss vss vss vss]

    # degeneration segments
    set letters abcdefghijklmnopqrstuvwxyz
    for {set k 0} {$k < $parallel} {incr k} {
        set letter [string index $letters $k]
        append body [resistor R1$letter $width [expr {100 + 100 * $k}] 200 s1 sm vss]
        append body [resistor R2$letter $width [expr {100 + 100 * $k}] 340 sm s2 vss]
    }

    append body [ports -300 -300 $pair_ports]
    append body [note -300 480 "readout_pair: input pair of the read-out amplifier. M1, M2 nfet_01v8_lvt,
common centroid in the layout, MD1, MD2 dummies with every terminal on vss. R1 (s1 to sm) and
R2 (sm to s2) are $parallel res_xhigh_po_$width segments each, in parallel.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write."]
    return [schematic $body]
}

# ---------------------------------------------------------------- boosters

set draw::boost_ports {
    {inp in} {inn in} {out out} {bias_tail in} {bias_fold in} {bias_cas in} {vdd inout} {vss inout}
}

# A booster is a folded cascode with two tails into one node s, folding sources, cascodes and a
# simple mirror. Booster P has the nfet input; booster N is the same stage seen from vdd, with
# the pfet input's body on its source.
proc draw::booster {cellname} {
    variable boost_ports
    switch -- $cellname {
        readout_boost_p {
            lassign {nfet_01v8_lvt pfet_01v8_lvt vss vdd vss} input other rail far pair_bulk
            set kind "booster P, nfet input"
        }
        readout_boost_n {
            lassign {pfet_01v8_lvt nfet_01v8_lvt vdd vss s} input other rail far pair_bulk
            set kind "booster N, pfet input with its body on its source"
        }
        default { error "no booster named '$cellname'" }
    }
    reset
    set body ""

    # input pair and tails
    append body [mos M1  $input 100 0 f1 inp       s     $pair_bulk]
    append body [mos M2  $input 300 0 f2 inn       s     $pair_bulk]
    append body [mos MT1 $input 500 0 s  bias_tail $rail $rail]
    append body [mos MT2 $input 700 0 s  bias_tail $rail $rail]

    # folding sources
    append body [mos MF1 $other 100 200 f1 bias_fold $far $far]
    append body [mos MF2 $other 300 200 f2 bias_fold $far $far]

    # cascodes and mirror
    append body [mos MC1 $other 100 400 d1  bias_cas f1    $far]
    append body [mos MC2 $other 300 400 out bias_cas f2    $far]
    append body [mos MM1 $input 500 400 d1  d1       $rail $rail]
    append body [mos MM2 $input 700 400 out d1       $rail $rail]

    append body [ports -300 -300 $boost_ports]
    append body [note -300 640 "$cellname: $kind, in the read-out amplifier's core.
It drives out to its gain times inp - inn, the diode side's node minus the held node. M1, M2
input pair on the tails MT1, MT2 into s, MF1, MF2 folding sources, MC1, MC2 cascodes, MM1, MM2
mirror with its diode on d1.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write."]
    return [schematic $body]
}

# ---------------------------------------------------------------- readout_ota

set draw::ota_ports {
    {inp in} {inn in} {out out} {bias_tail in} {bias_fold in} {bias_pcas in} {bias_ncas in}
    {bp_tail in} {bp_fold in} {bp_cas in} {bn_tail in} {bn_fold in} {bn_cas in} {vdd inout} {vss inout}
}

# The amplifier core: the pair on split tails, folded into pfet cascodes over nfet cascodes and
# a mirror. Booster P holds f2 to f1 through the output pfet cascode's gate gp, booster N holds
# m2 to m1 through the output nfet cascode's gate gn.
proc draw::ota {} {
    variable pair_ports
    variable boost_ports
    variable ota_ports
    reset
    set body ""

    # pair and boosters
    append body [cell xpair readout_pair 100 -400 [lindex [symbol readout_pair $pair_ports] 1] \
                     {inp inp inn inn d1 f1 d2 f2 s1 s1 s2 s2 vss vss}]
    set booster_pins [lindex [symbol readout_boost_p $boost_ports] 1]
    append body [cell xbp readout_boost_p 500 -400 $booster_pins \
                     {inp f1 inn f2 out gp bias_tail bp_tail bias_fold bp_fold bias_cas bp_cas vdd vdd vss vss}]
    append body [cell xbn readout_boost_n 900 -400 $booster_pins \
                     {inp m1 inn m2 out gn bias_tail bn_tail bias_fold bn_fold bias_cas bn_cas vdd vdd vss vss}]

    # split tails and folding sources
    append body [mos MT1  nfet_01v8_lvt 100 0   s1  bias_tail vss vss]
    append body [mos MT2  nfet_01v8_lvt 300 0   s2  bias_tail vss vss]
    append body [mos MF1  pfet_01v8_lvt 500 0   f1  bias_fold vdd vdd]
    append body [mos MF2  pfet_01v8_lvt 700 0   f2  bias_fold vdd vdd]

    # cascodes
    append body [mos MPC1 pfet_01v8_lvt 500 200 d1  bias_pcas f1  vdd]
    append body [mos MPC2 pfet_01v8_lvt 700 200 out gp        f2  vdd]
    append body [mos MNC1 nfet_01v8_lvt 500 400 d1  bias_ncas m1  vss]
    append body [mos MNC2 nfet_01v8_lvt 700 400 out gn        m2  vss]

    # mirror
    append body [mos MM1  nfet_01v8_lvt 500 600 m1  d1        vss vss]
    append body [mos MM2  nfet_01v8_lvt 700 600 m2  d1        vss vss]

    # compensation capacitors: on out, and on each booster's output with the bottom plate on the
    # rail that its cascode's gate is taken from
    append body [capacitor CCO 900 600 out vss]
    append body [capacitor CCP 900 200 gp vdd]
    append body [capacitor CCN 900 400 gn vss]

    append body [ports -300 -300 $ota_ports]
    append body [note -300 800 "readout_ota: core of the read-out amplifier. xpair (readout_pair) into
f1, f2 on the split tails MT1, MT2, MF1, MF2 folding sources, MPC1, MPC2 pfet cascodes,
MNC1, MNC2 nfet cascodes and MM1, MM2 mirror with its gate on d1. Booster P (xbp) drives gp to
its gain times f1 - f2 and booster N (xbn) drives gn to its gain times m1 - m2, so that f2
follows f1 and m2 follows m1. CCO on out sets the loop's unity-gain frequency below the poles of
the held nodes, and CCP on gp and CCN on gn set the boosters' local loops.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write."]
    return [schematic $body]
}

# ---------------------------------------------------------------- readout_bias

set draw::bias_ports {
    {vdd inout} {vss inout} {bias_tail out} {bias_fold out} {bias_pcas out} {bias_ncas out}
    {bp_tail out} {bp_fold out} {bp_cas out} {bn_tail out} {bn_fold out} {bn_cas out}
}

# res_xhigh_po_0p35 segments in series from net top to vss, named NAMEa, NAMEb, ...
proc draw::chain {name count x y top} {
    if {![string is integer -strict $count] || $count < 1 || $count > 26} {
        error "$name: series count '$count' is no whole number from 1 to 26"
    }
    set letters abcdefghijklmnopqrstuvwxyz
    set text ""
    set from $top
    for {set k 0} {$k < $count} {incr k} {
        set letter [string index $letters $k]
        set to [expr {$k == $count - 1 ? "vss" : "[string tolower $name]$letter"}]
        append text [resistor $name$letter 0p35 [expr {$x + 100 * $k}] $y $from $to vss]
        set from $to
    }
    return $text
}

# The bias cell: a PTAT loop (M3, M4 on R1) and a VGS/R loop (M6 on R6, follower M7),
# each with its own start-up, summed in the diode MNS. The nfet diode MNS and the pfet diode MPD
# feed every other branch. Two levels sit a fold-node drop from the rails: nlev, an lvt VGS less
# a native VGS, and plev, a long pfet's VSG less a wide one's. Each cascode line is a replica
# diode on its level, and each current line a replica that copies the VDS of the device it
# biases: the folding devices through a cascode replica on their own cascode line, the main
# tail through a self-cascode, the booster tails through a replica of their booster's input
# device on the level that their booster's input sits at.
proc draw::bias {ptat_series vgs_series} {
    variable bias_ports
    reset
    set body ""
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set h nfet_03v3_nvt

    # PTAT loop
    append body [mos MP1 $p 100 0 pa pa vdd vdd]
    append body [mos MP2 $p 300 0 n1 pa vdd vdd]
    append body [mos M3  $n 100 200 n1 n1 vss vss]
    append body [mos M4  $n 300 200 pa n1 n2 vss]
    append body [chain R1 $ptat_series 100 400 n2]

    # VGS/R loop
    append body [mos MP6 $p 1000 0 d6 pb vdd vdd]
    append body [mos MP7 $p 1200 0 pb pb vdd vdd]
    append body [mos M6  $n 1000 200 d6 g6 vss vss]
    append body [mos M7  $n 1200 200 pb d6 g6 vss]
    append body [chain R6 $vgs_series 1000 400 g6]

    # The VGS/R loop rings from a supply ramp without a slow pole at M6's drain.
    append body [capacitor CC6 1400 200 d6 vss]

    # Start-up: a sense pfet on each loop's gate, three natives in series as the pull-down and
    # an injecting pfet. One native with its gate on vss carries 2 uA at sf_85, which would hold
    # the injector on; three in series carry 0.4 uA there.
    append body [mos MSP1  $p 100 600 su1  pa  vdd  vdd]
    append body [mos MSD1a $h 300 600 su1  vss sd1a vss]
    append body [mos MSD1b $h 500 600 sd1a vss sd1b vss]
    append body [mos MSD1c $h 700 600 sd1b vss vss  vss]
    append body [mos MST1  $p 900 600 n1   su1 vdd  vdd]
    append body [mos MSP2  $p 1100 600 su2  pb  vdd  vdd]
    append body [mos MSD2a $h 1300 600 su2  vss sd2a vss]
    append body [mos MSD2b $h 1500 600 sd2a vss sd2b vss]
    append body [mos MSD2c $h 1700 600 sd2b vss vss  vss]
    append body [mos MST2  $p 1900 600 d6   su2 vdd  vdd]

    # sum and distribution
    append body [mos MPS1 $p 100 800 nsum pa   vdd vdd]
    append body [mos MPS2 $p 300 800 nsum pb   vdd vdd]
    append body [mos MNS  $n 500 800 nsum nsum vss vss]
    append body [mos MND  $n 700 800 psum nsum vss vss]
    append body [mos MPD  $p 900 800 psum psum vdd vdd]

    # levels
    append body [mos MFLA $p 100 1000 la   psum vdd  vdd]
    append body [mos MLA  $n 300 1000 la   la   vss  vss]
    append body [mos MNAT $h 500 1000 vdd  la   nlev vss]
    append body [mos MNLS $n 700 1000 nlev nsum vss  vss]
    append body [mos MNLP $n 1000 1000 lp   nsum vss  vss]
    append body [mos MLP  $p 1200 1000 lp   lp   vdd  vdd]
    append body [mos MFP  $p 1400 1000 vss  lp   plev vdd]
    append body [mos MPLS $p 1600 1000 plev psum vdd  vdd]

    # cascode lines
    append body [mos MFNC  $p 100 1200 bias_ncas psum      vdd  vdd]
    append body [mos MRNC  $n 300 1200 bias_ncas bias_ncas nlev vss]
    append body [mos MFBNC $p 500 1200 bn_cas    psum      vdd  vdd]
    append body [mos MRBNC $n 700 1200 bn_cas    bn_cas    nlev vss]
    append body [mos MRPC  $p 1000 1200 bias_pcas bias_pcas plev vdd]
    append body [mos MSPC  $n 1200 1200 bias_pcas nsum      vss  vss]
    append body [mos MRBPC $p 1400 1200 bp_cas    bp_cas    plev vdd]
    append body [mos MSBPC $n 1600 1200 bp_cas    nsum      vss  vss]

    # folding lines, each under a replica of its cascode
    append body [mos MRF   $p 100 1400 xf        bias_fold vdd vdd]
    append body [mos MRFC  $p 300 1400 bias_fold bias_pcas xf  vdd]
    append body [mos MSF   $n 500 1400 bias_fold nsum      vss vss]
    append body [mos MRBF  $p 700 1400 xbf       bp_fold   vdd vdd]
    append body [mos MRBFC $p 900 1400 bp_fold   bp_cas    xbf vdd]
    append body [mos MSBF  $n 1100 1400 bp_fold  nsum      vss vss]
    append body [mos MRNF  $n 1300 1400 xnf      bn_fold   vss vss]
    append body [mos MRNFC $n 1500 1400 bn_fold  bn_cas    xnf vss]
    append body [mos MFNF  $p 1700 1400 bn_fold  psum      vdd vdd]

    # tail lines
    append body [mos MRT   $n 100 1600 xt        bias_tail vss vss]
    append body [mos MRTC  $n 300 1600 bias_tail bias_tail xt  vss]
    append body [mos MFT   $p 500 1600 bias_tail psum      vdd vdd]
    append body [mos MRBT  $n 700 1600 xbt       bp_tail   vss vss]
    append body [mos MRBTC $n 900 1600 bp_tail   plev      xbt vss]
    append body [mos MFBT  $p 1100 1600 bp_tail  psum      vdd vdd]
    append body [mos MRNT  $p 1300 1600 xnt      bn_tail   vdd vdd]
    append body [mos MRNTC $p 1500 1600 bn_tail  nlev      xnt xnt]
    append body [mos MSNT  $n 1700 1600 bn_tail  nsum      vss vss]

    append body [ports -300 -300 $bias_ports]
    append body [note -300 1800 "readout_bias: bias cell of the read-out amplifier. PTAT loop M3, M4 on R1
(MP1, MP2) and VGS/R loop M6 on R6 with the follower M7 (MP6, MP7), summed by MPS1, MPS2
into MNS, CC6 the VGS/R loop's pole at d6. MP7 has more fingers than MP6, so M7 carries more than
M6 and the pole at g6 lies far above the loop's unity-gain frequency. Start-up: MSP1, MSP2 sense each loop's pfet gate, MSD1a-c, MSD2a-c pull su1, su2 down while a
loop is dead, and MST1, MST2 then inject into n1 and d6. MND, MPD feed the rest. nlev = VGS(MLA)
- VGS(MNAT), plev = vdd - VSG(MLP) + VSG(MFP). Cascode lines: MRNC, MRBNC on nlev and MRPC, MRBPC
on plev. Current lines: MRF under MRFC, MRBF under MRBFC, MRNF under MRNFC, MRT under MRTC,
MRBT under MRBTC (gate plev), MRNT under MRNTC (gate nlev), each fed by MS* or MF*.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write."]
    return [schematic $body]
}

# ---------------------------------------------------------------- command line

proc draw::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc draw::main {argv} {
    variable pair_ports
    variable boost_ports
    variable ota_ports
    variable bias_ports
    set options [dict create --parallel "" --res-width "" --out "" --ptat-series 1 --vgs-series 3]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option '$key'" }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} { error "$key is needed" }
    }

    # every cell is drawn before any file is written
    set cells [list \
        readout_pair    [pair [dict get $options --parallel] [dict get $options --res-width]] $pair_ports \
        readout_boost_p [booster readout_boost_p] $boost_ports \
        readout_boost_n [booster readout_boost_n] $boost_ports \
        readout_ota     [ota] $ota_ports \
        readout_bias    [bias [dict get $options --ptat-series] [dict get $options --vgs-series]] $bias_ports]

    set out [dict get $options --out]
    file mkdir $out
    foreach {cellname text ports} $cells {
        write_file [file join $out $cellname.sch] $text
        write_file [file join $out $cellname.sym] [lindex [symbol $cellname $ports] 0]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {draw::main $argv} err]} {
        puts stderr "draw.tcl: $err"
        exit 1
    }
}
