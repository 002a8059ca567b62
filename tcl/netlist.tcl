# ------------------------------------------------------------------------------
# netlist.tcl    device sizes from an xschem SPICE netlist
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- netlist reader

# device name -> dict of model, nodes and params
proc read_netlist {path} {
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
    set devices [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} continue
        # Quoted expressions (ad, as, pd, ps) are dropped: every size read here is a plain number.
        regsub -all {'[^']*'} $line {0} line
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        set nodes {}
        set model {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq {} && [string match "sky130_fd_pr__*" $word]} {
                set model $word
            } elseif {$model eq {}} {
                lappend nodes $word
            }
        }
        dict set devices $name [dict create model $model nodes $nodes params $params]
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
