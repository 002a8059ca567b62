# ------------------------------------------------------------------------------
# xschem.tcl    schematic attributes read and written through xschem
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval xschem {
    variable rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                     [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}] libs.tech xschem xschemrc]
}

# ---------------------------------------------------------------- reading

# instances of a schematic file: name -> {symbol properties}, from its C records
proc xschem::instances {path} {
    if {![file readable $path]} { error "no schematic $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set found [dict create]
    set record ""
    foreach line [split $text \n] {
        if {$record eq "" && ![string match "C \{*" $line]} { continue }
        append record $line \n
        if {![info complete $record]} { continue }
        if {[llength $record] != 7} { error "$path: a garbled instance record: [string range $record 0 60]" }
        set properties [lindex $record 6]
        if {![regexp {(?:^|\s)name=(\S+)} $properties -> name]} { error "$path: an instance without a name" }
        dict set found $name [list [lindex $record 1] $properties]
        set record ""
    }
    if {$record ne ""} { error "$path: an unfinished instance record" }
    return $found
}

# one property of an instance, or an error naming what is missing
proc xschem::property {path instance key} {
    set found [instances $path]
    if {![dict exists $found $instance]} { error "$path: no instance $instance" }
    set properties [lindex [dict get $found $instance] 1]
    if {![regexp "(?:^|\\s)[regsub -all {\W} $key {\\&}]=(\"\[^\"\]*\"|\\S+)" $properties -> value]} {
        error "$path: instance $instance has no $key"
    }
    return [string trim $value \"]
}

# ---------------------------------------------------------------- writing

# xschem's folder under HOME, which it needs before it writes anything
proc xschem::home {} {
    set home [file join [expr {[info exists ::env(HOME)] ? $::env(HOME) : "/tmp"}] .xschem]
    file mkdir $home
    return $home
}

# Runs a script in xschem in batch and returns what it printed. xschem prints only with
# -r --pipe, and leaves its Tk menu's complaints on the output, which are dropped.
proc xschem::batch {script} {
    variable rc
    set path [file join [home] batch-[pid].tcl]
    set f [open $path w]
    puts $f "$script\nexit"
    close $f
    if {[catch {exec xschem -x -q -r --pipe --rcfile $rc --script $path </dev/null 2>@1} out]} {
        file delete $path
        error "xschem failed: $out"
    }
    file delete $path
    return [join [lsearch -all -inline -not -glob [split $out \n] {tclvareval(): *}] \n]
}

# Writes CHANGES {instance key value ...} into the schematic IN and saves it as OUT with
# xschem's setprop and saveas. Every instance must exist, and every value is read back.
proc xschem::write {in changes out} {
    set found [instances $in]
    if {[llength $changes] % 3} { error "changes come in threes: instance key value" }
    set script "xschem load [list [file normalize $in]]\n"
    foreach {instance key value} $changes {
        if {![dict exists $found $instance]} { error "$in: no instance $instance" }
        append script "xschem setprop instance [list $instance] [list $key] [list $value]\n"
    }
    append script "xschem saveas [list [file normalize $out]]\n"
    file delete -force $out
    batch $script
    if {![file exists $out]} { error "xschem wrote no $out" }
    foreach {instance key value} $changes {
        set back [property $out $instance $key]
        if {$back ne $value} { error "$out: $instance $key reads $back, $value was written" }
    }
    return $out
}

# Netlists a schematic into DIR as NAME.spice, NAME the schematic's own name. The schematic's
# folder joins the symbol path, so that the project's own cells beside it are found; it goes in
# the one --tcl string, because a second --tcl replaces the first. A netlist in which xschem
# marks a symbol as missing is refused.
proc xschem::netlist {path dir} {
    variable rc
    file mkdir $dir
    set name [file rootname [file tail $path]]
    set setup "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH [list :[file dirname [file normalize $path]]]"
    home
    if {[catch {exec xschem -n -s -q -x --rcfile $rc --tcl $setup \
                    -o $dir -N $name.spice $path </dev/null 2>@1} out]} {
        error "xschem netlist failed: $out"
    }
    set spice [file join $dir $name.spice]
    if {![file exists $spice] || [file size $spice] == 0} { error "xschem wrote no netlist $spice" }

    # xschem's exit status after a symbol that it cannot find depends on what it read last, so
    # the netlist's own markers are read
    set f [open $spice]
    set text [read $f]
    close $f
    set missing [regexp -all -inline -line {^.*IS MISSING.*$} $text]
    if {[llength $missing]} {
        error "xschem netlist $spice misses [llength $missing] symbols: [string trim [lindex $missing 0]]"
    }
    return $spice
}
