# ------------------------------------------------------------------------------
# netlist.tcl    device sizes from an xschem SPICE netlist
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- netlist reader

# Subcircuits of an xschem SPICE netlist: {cell {pins P devices {NAME {model M nodes N params P}}}},
# the model a kit subcircuit or a cell of the netlist, names in upper case, parameters as written
# with quoted expressions kept as text. A device outside a subcircuit, a device line without a
# model, any other line that is no comment or bound, and an unclosed subcircuit are refused.
proc read_subckts {path} {
    if {![file readable $path]} {
        error "netlist $path not found"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    # continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set cell ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {[*]*} $line] || [string tolower $line] eq ".end"} { continue }
        set words [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$cell ne ""} { error "$path: .subckt [lindex $words 1] inside $cell" }
                set cell [lindex $words 1]
                dict set cells $cell [dict create pins [lrange $words 2 end] devices [dict create]]
            }
            .ends {
                if {$cell eq ""} { error "$path: .ends without .subckt" }
                set cell ""
            }
            x* {
                if {$cell eq ""} { error "$path: [lindex $words 0] outside a subcircuit" }
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} { error "$path: device [lindex $words 0] has no model" }
                dict set cells $cell devices [string toupper [lindex $words 0]] \
                    [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
            }
            default { error "$path: a line that is no device: [string range $line 0 60]" }
        }
    }
    if {$cell ne ""} { error "$path: .subckt $cell is not closed" }
    return $cells
}

# Every device of a netlist's subcircuits, by name: {NAME {model M nodes N params P}} with the
# parameter names in lower case
proc read_netlist {path} {
    set devices [dict create]
    dict for {cell body} [read_subckts $path] {
        dict for {name device} [dict get $body devices] {
            set params [dict create]
            dict for {key value} [dict get $device params] { dict set params [string tolower $key] $value }
            dict set devices $name [dict replace $device params $params]
        }
    }
    return $devices
}

# ---------------------------------------------------------------- device sizes

# kit netlist size to um
proc size_um {value} {
    set value [string tolower $value]
    if {[regexp {^([-+0-9.e]+)u$} $value -> num]} {return [expr {double($num)}]}
    if {[regexp {^([-+0-9.e]+)n$} $value -> num]} {return [expr {$num / 1000.0}]}
    if {[string is double -strict $value]} {return [expr {double($value)}]}
    error "cannot read size '$value'"
}

# {model params} of one device
proc device {devices name} {
    set key [string toupper $name]
    if {![dict exists $devices $key]} {
        error "device $name is missing from the netlist"
    }
    set dev [dict get $devices $key]
    return [list [dict get $dev model] [dict get $dev params]]
}

# {model w_per_finger l nf} of one nfet
proc mos_size {devices name} {
    lassign [device $devices $name] model par
    foreach key {w l nf} {
        if {![dict exists $par $key]} {error "device $name has no $key"}
    }
    if {![string match "sky130_fd_pr__nfet_*" $model]} {
        error "device $name is $model, not an nfet"
    }
    set w [size_um [dict get $par w]]
    set l [size_um [dict get $par l]]
    set nf [expr {int([dict get $par nf])}]
    if {$nf < 1} {error "device $name has nf=$nf"}
    return [list $model [expr {$w / $nf}] $l $nf]
}

# {model w l} of one poly resistor, w from its model name
proc res_size {devices name} {
    lassign [device $devices $name] model par
    if {![regexp {^sky130_fd_pr__res_x?high_po_([0-9]+)p([0-9]+)$} $model -> wi wf]} {
        error "device $name is $model, not a sized poly resistor"
    }
    if {![dict exists $par l]} {error "device $name has no l"}
    return [list $model [expr {double("$wi.$wf")}] [size_um [dict get $par l]]]
}
