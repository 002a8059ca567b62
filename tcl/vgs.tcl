# ------------------------------------------------------------------------------
# vgs.tcl    pair VGS and branch headroom at the sign-off corners
# ------------------------------------------------------------------------------

set help {Usage: tclsh tcl/vgs.tcl [--vref 0.78] [--swing 0.3] [--out build/vgs]
                          [--netlist build/netlist/readout_pair.spice]
                          [--limits signoff/readout.limits.toml] [--jobs 4] [--help]

Pair VGS with body effect, and the headroom of every branch of the folded
cascode at out = inn = inp = Vref, at each [[corner]] of the limits file.
The pair (W, L, nf of XM1) is read from the netlist; the other devices of the
branch are the planned sizes of the table in this script. The output bottom is
also summed at out = Vref - swing. One ngspice run a corner, one thread each,
with signoff's start-up lines (ngbehavior=hsa, ng_nomodcheck, num_threads=1,
norefvalue, numdgt=10) from a .spiceinit in its run folder, and the kit section
loaded as signoff loads the corner.

Writes OUT/headroom.csv and prints a Markdown table and the least slack.
Exit 0 when every slack is positive; 1 when a slack is negative (the part and
corner are named), a run fails or a result line is unread; 2 on bad arguments.}

# ---------------------------------------------------------------- planned branch

set margin 0.05     ;# V, VDS - VDSAT of every device
set vdd    1.2
set ipair  20e-6    ;# A per pair device, half of the 40 uA folding current

# planned devices: name, kit device, W (um), L (um), current (A)
set plan {
    tail   nfet_01v8_lvt 16 1.0 20e-6
    fold   pfet_01v8_lvt 80 1.0 40e-6
    pcasc  pfet_01v8_lvt 40 0.5 20e-6
    ncasc  nfet_01v8_lvt  8 0.5 20e-6
    mirror nfet_01v8_lvt  8 1.0 20e-6
}

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]

# ---------------------------------------------------------------- procedures

proc fail {msg} { puts stderr "vgs.tcl: $msg"; exit 1 }

# least of {slack part corner} triples
proc least {slacks} {
    if {[llength $slacks] == 0} { error "least: no slack given" }
    set worst {}
    foreach s $slacks {
        if {![string is double -strict [lindex $s 0]]} { error "least: '[lindex $s 0]' is no number" }
        if {$worst eq "" || [lindex $s 0] < [lindex $worst 0]} { set worst $s }
    }
    return $worst
}

# [[corner]] blocks of the limits file
proc read_corners {file} {
    if {[catch {open $file} f]} { fail "cannot read $file" }
    set text [read $f]; close $f
    set corners {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?:\n\[|$)} $rest -> body
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> val]} {
                fail "$file: a \[\[corner\]\] block has no $key"
            }
            set c($key) $val
        }
        lappend corners [list $c(name) $c(process) $c(vdd) $c(temp)]
    }
    if {[llength $corners] == 0} { fail "$file: no \[\[corner\]\] block" }
    return $corners
}

# XM1 as {model total-W L nf}
proc read_pair {file} {
    if {![file readable $file]} { fail "cannot read $file (run `make netlist` first)" }
    if {[catch {lassign [mos_size [read_netlist $file] XM1] model wf l nf} err]} { fail "$file: $err" }
    return [list [string range $model [string length sky130_fd_pr__] end] [expr {$wf * $nf}] $l $nf]
}

# op deck of one corner
proc deck {corner pair plan vref vdd ipair} {
    lassign $corner name process cvdd temp
    lassign $pair pdev pw pl pnf
    set d "* pair VGS and branch VDSAT at corner $name (written by tcl/vgs.tcl)\n"
    set passive [decks::pairing $process]
    append d "[decks::section $process $passive $passive]\n.temp $temp\n"
    append d "Vdd vdd 0 $cvdd\nVg g 0 $vref\nVd d 0 [expr {$cvdd - 0.2}]\n"
    append d "* pair device, body on vss, source fed by an ideal 20 uA sink: VGS with body effect\n"
    append d "X1 d g s 0 sky130_fd_pr__$pdev L=$pl W=$pw nf=$pnf\nIt s 0 $ipair\n"
    append d "* the same device with its source on vss: VGS without body effect\n"
    append d "X0 g0 g0 0 0 sky130_fd_pr__$pdev L=$pl W=$pw nf=$pnf\nI0 0 g0 $ipair\n"
    set lets {}
    foreach {n dev w l i} $plan {
        if {[string match nfet* $dev]} {
            append d "X$n n$n n$n 0 0 sky130_fd_pr__$dev L=$l W=$w nf=1\nI$n 0 n$n $i\n"
        } else {
            append d "X$n n$n n$n vdd vdd sky130_fd_pr__$dev L=$l W=$w nf=1\nI$n n$n 0 $i\n"
        }
        append lets "let $n = @m.x$n.msky130_fd_pr__$dev\[vdsat\]\n"
    }
    append d ".control\nop\nlet vgs = v(g) - v(s)\nlet vs = v(s)\nlet vgs0 = v(g0)\n"
    append d "let pair = @m.x1.msky130_fd_pr__$pdev\[vdsat\]\n$lets"
    append d "echo \"RESULT \$&vgs \$&vgs0 \$&vs \$&pair"
    foreach {n dev w l i} $plan { append d " \$&$n" }
    append d "\"\n.endc\n.end\n"
    return $d
}

# ---------------------------------------------------------------- command line

# tests/vgs.test sources this file for its procedures, so the run starts only when it is the script.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} { return }
if {$argv in {--help -h}} { puts $help; exit 0 }
set opt(vref) 0.78
set opt(swing) 0.3
set opt(out) build/vgs
set opt(netlist) build/netlist/readout_pair.spice
set opt(limits) signoff/readout.limits.toml
set opt(jobs) 4
if {[llength $argv] % 2} { puts stderr "vgs.tcl: arguments come in pairs: --name value"; exit 2 }
foreach {k v} $argv {
    if {![regexp {^--(\w+)$} $k -> name] || ![info exists opt($name)] || $v eq ""} {
        puts stderr "vgs.tcl: bad argument '$k $v'"; exit 2
    }
    set opt($name) $v
}
if {![string is double -strict $opt(vref)] || ![string is double -strict $opt(swing)] || ![string is integer -strict $opt(jobs)] || $opt(jobs) < 1} {
    puts stderr "vgs.tcl: --vref and --swing take a voltage, --jobs a count"; exit 2
}
set corners [read_corners $opt(limits)]
set pair [read_pair $opt(netlist)]
file mkdir $opt(out)

# ---------------------------------------------------------------- corner runs

# at most opt(jobs) ngspice runs at once
set pending $corners
set running {}
array set result {}
proc start_one {} {
    global pending running opt pair plan vdd ipair
    set corner [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set name [lindex $corner 0]
    set dir [file join $opt(out) $name]
    file mkdir $dir
    tables::write_spiceinit $dir
    set f [open [file join $dir run.spice] w]
    puts -nonewline $f [deck $corner $pair $plan $opt(vref) $vdd $ipair]
    close $f
    set ch [open "|sh -c {cd $dir && SPICE_USERINIT_DIR=. exec ngspice -b run.spice > run.out 2>&1}" r]
    dict set running $ch $name
}
while {[llength $pending] || [dict size $running]} {
    while {[llength $pending] && [dict size $running] < $opt(jobs)} { start_one }
    set ch [lindex [dict keys $running] 0]
    set name [dict get $running $ch]
    read $ch
    if {[catch {close $ch} err]} { fail "ngspice failed at $name: $err (see $opt(out)/$name/run.out)" }
    dict unset running $ch
    set f [open [file join $opt(out) $name run.out]]; set text [read $f]; close $f
    if {![regexp -line {^RESULT (.*)$} $text -> vals] || [llength $vals] != 4 + [llength $plan] / 5} {
        fail "$name: no RESULT line in $opt(out)/$name/run.out"
    }
    foreach v $vals { if {![string is double -strict $v]} { fail "$name: non-number '$v' in RESULT" } }
    set result($name) $vals
}

# ---------------------------------------------------------------- headroom sum

set cols {corner vgs_v vgs_vsb0_v vs_v vdsat_pair_v}
foreach {n dev w l i} $plan { lappend cols vdsat_${n}_v }
lappend cols slack_tail_v slack_pair_v slack_out_top_v slack_out_bottom_v slack_out_low_bottom_v
set csv [open [file join $opt(out) headroom.csv] w]
puts $csv "# generated by tcl/vgs.tcl --vref $opt(vref) --swing $opt(swing); pair [lindex $pair 0] W=[lindex $pair 1] L=[lindex $pair 2] nf=[lindex $pair 3]"
puts $csv [join $cols ,]
puts "| corner | VGS pair (V) | VGS at VSB 0 (V) | tail node (V) | tail slack (mV) | pair slack (mV) | out top slack (mV) | out bottom slack (mV) | bottom slack at Vref - swing (mV) |"
puts "|---|---|---|---|---|---|---|---|---|"
set slacks {}
foreach corner $corners {
    set name [lindex $corner 0]
    lassign $result($name) vgs vgs0 vs vpair vtail vfold vpc vnc vmir
    set s_tail [expr {$vs - $vtail - $margin}]
    set s_pair [expr {($vdd - $vfold - $margin) - $vs - $vpair - $margin}]
    set s_top [expr {$vdd - $opt(vref) - ($vfold + $margin) - ($vpc + $margin)}]
    set s_bot [expr {$opt(vref) - ($vmir + $margin) - ($vnc + $margin)}]
    set s_low [expr {$s_bot - $opt(swing)}]
    puts $csv [join [list $name {*}$result($name) $s_tail $s_pair $s_top $s_bot $s_low] ,]
    puts [format "| %s | %.3f | %.3f | %.3f | %.0f | %.0f | %.0f | %.0f | %.0f |" $name $vgs $vgs0 $vs \
        [expr {$s_tail*1e3}] [expr {$s_pair*1e3}] [expr {$s_top*1e3}] [expr {$s_bot*1e3}] [expr {$s_low*1e3}]]
    foreach {what s} [list tail $s_tail pair $s_pair out_top $s_top out_bottom $s_bot out_low_bottom $s_low] {
        lappend slacks [list $s $what $name]
    }
}
close $csv
lassign [least $slacks] s what name
puts [format "least slack: %.0f mV (%s at %s), Vref %s V, swing %s V" [expr {$s*1e3}] $what $name $opt(vref) $opt(swing)]
if {$s < 0} { puts "headroom does not fit: $what at $name"; exit 1 }
