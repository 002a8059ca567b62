# ------------------------------------------------------------------------------
# bias_loop.tcl    loop gain of the bias cell's VGS/R loop
# ------------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval bias_loop {
    variable lines {bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}

    # the follower's gate is cut from d6 and rejoined through the probe at node d6_loop
    variable drive  d6
    variable source g6
    variable cut    d6_loop

    # a loop of positive feedback at DC reads about 180 deg here, not 0
    variable dc_phase_bound 10
}

# ---------------------------------------------------------------- probe

# The netlist's statements with the probe in readout_bias: the one nfet whose gate is d6 and
# whose source is g6 (the follower M7) takes its gate from d6_loop, and a 0 V and a 0 A source
# join d6_loop to d6.
proc bias_loop::probe_netlist {statements} {
    variable drive
    variable source
    variable cut
    set inside 0
    set cells 0
    set found {}
    set out {}
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set inside [string equal -nocase [lindex $words 1] readout_bias]
            if {$inside} {
                incr cells
                lappend out $line "Vloop $cut $drive dc 0 ac 0" "Iloop 0 $cut dc 0 ac 0"
                continue
            }
        } elseif {[regexp -nocase {^\.ends$} [lindex $words 0]]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x} $line] && [llength $words] >= 6
                  && [lindex $words 2] eq $drive && [lindex $words 3] eq $source
                  && [regexp -nocase {nfet} [lindex $words 5]]} {
            lappend found "[lindex $words 0] (line $number)"
            regsub {^(\S+\s+\S+\s+)\S+} $line "\\1$cut" line
        }
        lappend out $line
    }
    if {$cells != 1} { error "the netlist defines readout_bias $cells times where once is expected" }
    if {[llength $found] != 1} {
        error "readout_bias holds [llength $found] nfets with gate $drive and source $source\
            where one follower is expected[expr {[llength $found] ? ": [join $found {, }]" : ""}]"
    }
    return "* written by benches/bias_loop.tcl: the netlist with a probe at the gate of [lindex $found 0]\n[join $out \n]\n"
}

# ---------------------------------------------------------------- deck

# Double injection at the cut, as tests/cases/readout_ota/readout_loop.sp takes the main loop:
# Tv = -v(x) / v(y) from the voltage run, ie from the current run, x = d6 and y = d6_loop.
proc bias_loop::deck {header netlist corner} {
    variable lines
    set d "* readout_bias VGS/R loop gain, corner $corner (benches/bias_loop.tcl)\n"
    append d $header \n
    append d ".include \"$netlist\"\n"
    append d "Vdd vdd 0 {vdd}\n"
    append d "Vref inp 0 0.78\n"
    append d "Cload out 0 1p\n"
    append d "xbias vdd 0 [join $lines] readout_bias\n"
    append d "xota inp out out [join $lines] vdd 0 readout_ota\n"
    append d {.control
op
alter @v.xbias.vloop[acmag]=1
ac dec 40 1e2 1e9
let tv = -v(xbias.d6) / v(xbias.d6_loop)
alter @v.xbias.vloop[acmag]=0
alter @i.xbias.iloop[acmag]=1
ac dec 40 1e2 1e9
let ie = -i(v.xbias.vloop)
let loop       = -(1 + ie * (1 + ac1.tv)) / (2 + ac1.tv + ie * (1 + ac1.tv))
let loop_mag   = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = db(loop)[0]
let dc_phase_deg = loop_phase[0]
print dc_gain_db dc_phase_deg
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
echo "bias_loop deck done"
.endc
.end
}
    return $d
}

# ---------------------------------------------------------------- figures

# {name value ...} from the log: loop gain at 100 Hz, unity-gain frequency and phase margin
proc bias_loop::figures {text where} {
    variable dc_phase_bound
    foreach name {dc_gain_db dc_phase_deg ugf_hz pm_deg} {
        dict set out $name [run::figure $text $name $where]
    }
    if {[dict get $out dc_gain_db] <= 0} {
        error "$where: the loop gain at 100 Hz is [dict get $out dc_gain_db] dB, so it has no unity-gain frequency to judge"
    }
    if {abs([dict get $out dc_phase_deg]) > $dc_phase_bound} {
        error "$where: the loop's phase at 100 Hz is [dict get $out dc_phase_deg] deg, so the loop is not\
            negative feedback there"
    }
    return $out
}

# ---------------------------------------------------------------- main

proc bias_loop::main {} {
    set env [run::environment]
    set dir [dict get $env dir]
    set header [run::read_text [dict get $env header]]
    set probed [file join $dir probed.spice]
    tables::write_file $probed [probe_netlist [decks::statements [run::read_text [dict get $env netlist]]]]
    set folder [file join $dir loop]
    set text [run::ngspice $folder [deck $header $probed [dict get $env corner]] "bias_loop deck done"]
    foreach {name value} [figures $text [file join $folder ngspice.log]] {
        puts "$name = [format %.6g $value]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch bias_loop::main message]} {
        puts stderr "bias_loop: $message"
        exit 1
    }
}
