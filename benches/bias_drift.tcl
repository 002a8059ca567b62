# ------------------------------------------------------------------------------
# bias_drift.tcl    readout_bias summed current with the resistor drift restored
# ------------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval bias_drift {
    variable temps    {-40 -15 10 27 60 85}
    variable ports    {vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas}
    variable current  {@m.xbias.xmns.msky130_fd_pr__nfet_01v8_lvt[id]}
    variable resistor {^sky130_fd_pr__res_xhigh_po(_[0-9a-z]+)?$}

    # A summed current this far below its 27 C value means the start-up circuit let the cell
    # rest in its zero-current state.
    variable floor 0.1
}

# ---------------------------------------------------------------- inputs

proc bias_drift::tag {temp} {
    return [string map {- m} $temp]
}

# the header with its one .temp line set to TEMP
proc bias_drift::header_at {header temp} {
    set count [regsub -all -line -nocase {^\.temp\s+\S+\s*$} $header ".temp $temp" text]
    if {$count != 1} { error "the header has $count .temp lines where one is expected" }
    return $text
}

# The netlist must define readout_bias with its twelve ports and hold at least one
# res_xhigh_po instance of a plain L. Returns its statements.
proc bias_drift::check_netlist {netlist} {
    variable ports
    set statements [decks::statements $netlist]
    set cells 0
    set resistors 0
    foreach statement $statements {
        lassign $statement number line
        if {[regexp -nocase {^\.subckt\s+readout_bias(\s|$)} $line]} {
            incr cells
            set given {}
            foreach word [lrange [regexp -all -inline {\S+} $line] 2 end] {
                if {[string match *=* $word]} { break }
                lappend given $word
            }
            if {[llength $given] != [llength $ports]} {
                error "netlist line $number: readout_bias has [llength $given] ports, not [llength $ports]"
            }
        }
        if {[resistor_length $line $number] ne ""} { incr resistors }
    }
    if {$cells != 1} { error "the netlist defines readout_bias $cells times where once is expected" }
    if {$resistors == 0} { error "the netlist holds no res_xhigh_po instance" }
    return $statements
}

# {head pairs} of a res_xhigh_po instance line, or "" for any other line; an L that is not
# a plain positive number is refused
proc bias_drift::resistor_length {line number} {
    variable resistor
    if {![regexp -nocase {^x} $line]} { return "" }
    if {[regexp -indices {\s[A-Za-z_][A-Za-z0-9_]*\s*=} $line where]} {
        set head  [string trim [string range $line 0 [lindex $where 0]]]
        set tail  [string trim [string range $line [lindex $where 0] end]]
        set pairs [decks::assignments $tail "netlist line $number"]
    } else {
        set head  $line
        set pairs {}
    }
    set words [regexp -all -inline {\S+} $head]
    if {![regexp -nocase $resistor [lindex $words end]]} { return "" }
    set name [lindex $words 0]
    if {![dict exists $pairs l]} { error "netlist line $number: $name gives no L" }
    set l [dict get $pairs l]
    if {![string is double -strict $l] || $l <= 0} {
        error "netlist line $number: the L '$l' of $name is not read"
    }
    return [list $head $pairs]
}

# the netlist's statements with every res_xhigh_po body scaled by FACTOR through its L
proc bias_drift::drift_netlist {statements factor temp} {
    set text "* written by benches/bias_drift.tcl: the netlist with each res_xhigh_po L set for the\n"
    append text "* body drift at $temp C (factor [format %.6f $factor])\n"
    foreach statement $statements {
        lassign $statement number line
        set instance [resistor_length $line $number]
        if {$instance ne ""} {
            lassign $instance head pairs
            dict set pairs l [format %.6f [decks::body_length [dict get $pairs l] $factor]]
            set line $head
            dict for {name value} $pairs { append line " $name=$value" }
        }
        append text $line \n
    }
    return $text
}

# ---------------------------------------------------------------- runs

proc bias_drift::deck {header temp netlist corner kind} {
    variable ports
    variable current
    set lines [lrange $ports 2 end]
    set d "* readout_bias summed current, $kind, $temp C, corner $corner (benches/bias_drift.tcl)\n"
    append d [header_at $header $temp] \n
    append d ".include \"$netlist\"\n"
    append d "Vdd vdd 0 {vdd}\n"
    append d "xbias vdd 0 [join $lines] readout_bias\n"
    append d ".control\nop\nlet isum_ua = 1e6 * $current\nprint isum_ua\n"
    append d "echo \"bias_drift deck done\"\n.endc\n.end\n"
    return $d
}

# Runs DECK in folder DIR as signoff runs its decks; returns the summed current (uA).
proc bias_drift::simulate {dir deck} {
    set text [run::ngspice $dir $deck "bias_drift deck done"]
    return [run::figure $text isum_ua [file join $dir ngspice.log]]
}

# ---------------------------------------------------------------- figures

# Figures as {name value ...} from the currents (uA) of each temperature, RAW as simulated
# and DRIFT with the body drift restored, and the body factors FACTORS, each a dict by
# temperature.
proc bias_drift::figures {raw drift factors} {
    variable temps
    variable floor
    foreach {kind currents} [list raw $raw drift $drift] {
        foreach temp $temps {
            if {![dict exists $currents $temp]} { error "no $kind summed current at $temp C" }
        }
        set middle [dict get $currents 27]
        if {$middle <= 0} { error "the $kind summed current at 27 C is not positive ($middle uA)" }
        foreach temp $temps {
            set value [dict get $currents $temp]
            if {$value < $floor * $middle} {
                error "the $kind summed current at $temp C, $value uA, is under\
                    [expr {round(100 * $floor)}] % of its 27 C value $middle uA"
            }
        }
    }

    set out {}
    foreach temp $temps {
        lappend out isum_drift_[tag $temp]_ua [dict get $drift $temp]
        lappend out isum_raw_[tag $temp]_ua   [dict get $raw $temp]
    }
    foreach {name currents} [list drift_pct $drift raw_drift_pct $raw] {
        set values [lmap temp $temps { dict get $currents $temp }]
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        lappend out $name [expr {100 * $spread / [dict get $currents 27]}]
    }
    foreach {name currents} [list slope_drift_pct $drift slope_raw_pct $raw] {
        set rise [expr {[dict get $currents 85] - [dict get $currents -40]}]
        lappend out $name [expr {100 * $rise / [dict get $currents 27]}]
    }
    lappend out factor_m40 [dict get $factors -40] factor_85 [dict get $factors 85]
    return $out
}

# ---------------------------------------------------------------- main

proc bias_drift::main {} {
    variable temps
    set env [run::environment]
    set dir [dict get $env dir]
    set corner [dict get $env corner]
    set header [run::read_text [dict get $env header]]
    set given  [dict get $env netlist]
    set statements [check_netlist [run::read_text $given]]
    header_at $header 27
    set params [decks::header_params $header [dict get $env header]]

    # every temperature, the netlist as given and then with the drift
    foreach temp $temps {
        set factor [decks::res_drift $params $temp]
        dict set factors $temp $factor

        set folder [file join $dir raw_[tag $temp]]
        dict set raw $temp [simulate $folder [deck $header $temp $given $corner "kit resistor"]]

        set folder [file join $dir drift_[tag $temp]]
        file mkdir $folder
        set copy [file join $folder cells.spice]
        tables::write_file $copy [drift_netlist $statements $factor $temp]
        dict set drift $temp [simulate $folder [deck $header $temp $copy $corner "body drift restored"]]
    }

    foreach {name value} [figures $raw $drift $factors] {
        puts "$name = [format %.6g $value]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch bias_drift::main message]} {
        puts stderr "bias_drift: $message"
        exit 1
    }
}
